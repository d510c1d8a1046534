* dunlin_quad receiver front end

.subckt dunlin_quad rfin lop lon bbip bbin bbqp bbqn vdd vss

* external network, lumped, q = 10 at 2.44 GHz
* values from make search; rs = 2 pi 2.44G l / 10
.param lg = 9.25n lsn = 1.5n lsp = 2.5n
cpad rfin vss 100f
cesdn rfin vss 75f
cesdp rfin vdd 75f
lgate rfin gate_tap {lg}
rgate gate_tap rfg {2 * 3.14159265 * 2.44e9 * lg / 10}
lsource_n rfsn source_n_tap {lsn}
rsource_n source_n_tap vss {2 * 3.14159265 * 2.44e9 * lsn / 10}
lsource_p rfsp source_p_tap {lsp}
rsource_p source_p_tap vdd {2 * 3.14159265 * 2.44e9 * lsp / 10}

xbias vbn vbp vcm vdd vss bias
xlnta rfg rfsn rfsp rfmix vbn vdd vss lnta
xlo lop lon rfmix bip bqp bin bqn vdd vss lo_core
xtia_i bip bin bbip bbin vcm vbp vdd vss tia
xtia_q bqp bqn bbqp bbqn vcm vbp vdd vss tia

* estimated wire loads
cwire_rfmix rfmix vss 20f
cwire_bip bip vss 15f
cwire_bin bin vss 15f
cwire_bqp bqp vss 15f
cwire_bqn bqn vss 15f
cwire_vcm vcm vss 30f
cwire_vbp vbp vss 30f
cwire_vbn vbn vss 10f

.ends dunlin_quad
