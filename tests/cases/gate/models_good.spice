.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.ends sky130_fd_pr__nfet_01v8
