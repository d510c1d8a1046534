* lo_core: windmill divider and mixer, the drawn unit

.subckt lo_core lop lon rfmix bip bqp bin bqn vdd vss
xdivider lop lon p0 p90 p180 p270 vdd vss divider
xmixer rfmix p0 p90 p180 p270 bip bqp bin bqn vss mixer

* estimated wire loads, dropped once drawn
cwire_p0 p0 vss 10f
cwire_p90 p90 vss 10f
cwire_p180 p180 vss 10f
cwire_p270 p270 vss 10f
cwire_lop lop vss 10f
cwire_lon lon vss 10f
.ends lo_core
