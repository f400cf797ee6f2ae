Temperature sensor, supply sensitivity: one conversion with VDDA held at .param vdda
* Run by python3 -m tsense.conversions supply, which sets vdda to 1.62, 1.80 and 1.98 V in three
* decks run side by side, and adds the corner's header and cells.
.param vdda = {vdd}
.param kcode = 38
.param test = 0
* ngspice lowers the case of this line, so the controller image is linked into the run folder.
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["tsense_ctrl.vvp"] delay=100p

* SUPPLIES
vvdda vdda_src 0 {vdda}
rvdda vdda_src VDDA 1
vvddd VDDD 0 {vddd}

.include benches/conversion.spice
.end
