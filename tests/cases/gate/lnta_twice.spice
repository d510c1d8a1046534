* bias
.subckt bias vbn vbp vcm vdd vss
XM1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 m=1
.ends bias

* lnta
.subckt lnta rfg rfsn rfsp rfmix vbn vdd vss
XMpmos drain pmos_gate rfsp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=400 nf=100 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMnmos drain nmos_gate rfsn vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
XCnmos_gate nmos_gate rfg sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=2 m=2
XRnmos_bias nmos_gate vbn vss sky130_fd_pr__res_high_po W=0.35 L=21 mult=1 m=1
cwire drain vss 5f
.ends lnta

* lnta_core, a name that only begins like the cell
.subckt lnta_core a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 m=1
.ends lnta_core
.subckt lnta rfg rfsn rfsp rfmix vbn vdd vss
XMpmos drain pmos_gate rfsp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=400 nf=100 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMnmos drain nmos_gate rfsn vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
XCnmos_gate nmos_gate rfg sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=2 m=2
XRnmos_bias nmos_gate vbn vss sky130_fd_pr__res_high_po W=0.35 L=21 mult=1 m=1
cwire drain vss 5f
.ends lnta
.end
