proc device_cell {model length width} {
    if {[string match *pfet* $model]} {
        set name [magic::gencell_makecell sky130::$model w $width l $length nf 1 \
            guard 0 topc 1 botc 1]
    } else {
        set name [magic::gencell_makecell sky130::$model w $width l $length nf 1 \
            guard 0 topc 1 botc 0]
    }
    return $name
}
