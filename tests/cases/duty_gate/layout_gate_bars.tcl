set gate_ends 1
proc finger_cell {model width fingers} {
    set generated [magic::gencell_makecell sky130::$model w $width l 0.15 nf $fingers \
        guard 0 topc 0 botc 0 min_allc 0]
    return $generated
}
