a deck whose include is not there
.include one_finger.spice
.include not_there.spice
.end
