proc device_cell {model length width top} {
    set name [magic::gencell_makecell sky130::$model w $width l $length nf 1 \
        guard 0 topc $top botc 0]
    return $name
}
