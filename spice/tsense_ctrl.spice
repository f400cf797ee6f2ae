.subckt tsense_ctrl CLK RST_N START NSEL K8 K7 K6 K5 K4 K3 K2 K1 K0 TEST Y
+ D17 D16 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ DONE KERR S CHOP RSTI TESTQ VP1 VN1 VP2 VN2

* INPUTS
ain [CLK RST_N START NSEL K8 K7 K6 K5 K4 K3 K2 K1 K0 TEST Y]
+ [dclk drst_n dstart dnsel dk8 dk7 dk6 dk5 dk4 dk3 dk2 dk1 dk0 dtest dy] ctrl_in
.model ctrl_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* CONTROLLER
* The deck defines the model ctrl_cosim, because only the deck gets the project path.
actrl [dclk drst_n dstart dnsel dk8 dk7 dk6 dk5 dk4 dk3 dk2 dk1 dk0 dtest dy]
+ [dd17 dd16 dd15 dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+ ddone dkerr ds dchop drsti dtestq dvp1 dvn1 dvp2 dvn2] ctrl_cosim

* OUTPUTS
aout [dd17 dd16 dd15 dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+ ddone dkerr ds dchop drsti dtestq dvp1 dvn1 dvp2 dvn2]
+ [D17 D16 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ DONE KERR S CHOP RSTI TESTQ VP1 VN1 VP2 VN2] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1f t_rise=100p t_fall=100p

.ends tsense_ctrl
