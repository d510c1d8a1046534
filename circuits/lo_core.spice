* lo_core: windmill divider and mixer, the drawn unit

.subckt lo_core lop lon rfmix bip bqp bin bqn vdd vss
* enables, nor outputs and buffered lo are lo_core nets, so benches reach them
* by the same name on the schematic and on the extraction
xdivider lop lon p0 p90 p180 p270 e0 e90 e180 e270 nor0 nor90 nor180 nor270
+ lop_buffered lon_buffered vdd vss divider
xmixer rfmix p0 p90 p180 p270 bip bqp bin bqn vss mixer
.ends lo_core
