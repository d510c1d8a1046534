.subckt lo_core lop lon rfmix bip bqp bin bqn vdd vss
C0 lop_buffered vss 2.5f
.ends
