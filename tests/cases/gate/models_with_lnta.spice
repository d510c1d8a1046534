.lib tt
.subckt lnta rfg rfsn rfsp rfmix vbn vdd vss
.ends lnta
.endl tt
