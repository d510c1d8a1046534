.subckt lo_core lop lon rfmix bip bqp bin bqn vdd vss
.ends lo_core
