* Small integrator for the capacitor parser: one unit a half, a wire load and a switch
.subckt integ_small VDDA VSSA INP INN
+ P1E P1EB
xca TOPP BPD sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcb TOPP BPD sky130_fd_pr__cap_mim_m3_1
+ w=10 l=10
xcn TOPN BND sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xsw TOPP P1E INP VSSA sky130_fd_pr__nfet_01v8 l=0.15 w=4
cwtp TOPP VSSA 150f
.ends integ_small
.subckt other A B
xco A B sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends other
