a duty deck that includes no lo_core
.include $ROOT/circuits/dunlin_quad.spice
.end
