res_xhigh_po temperature coefficient against its model card
.param xhigh_temp = 27
.param xhigh_scale = {1 + (-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(xhigh_temp - 25) + 2.7e-6*(xhigh_temp - 25)**2}

* RESISTORS
* RRAW is the bias cell's R1 as the kit draws it. RFIX carries the same length
* scale as R1 in the bias cell.
VR NR 0 0.075
VRAW NR RAWT 0
XRRAW 0 RAWT 0 sky130_fd_pr__res_xhigh_po W=1 L=34.5 mult=1 m=1
VFIX NR FIXT 0
XRFIX 0 FIXT 0 sky130_fd_pr__res_xhigh_po W=1 L='(34.5 - 0.0592)*xhigh_scale + 0.0592' mult=1 m=1

* CARD TERMS
* Head resistance at its nominal temperature and the body tc1, typed from the card. The bias
* cell's scale uses the same typed tc1, so this checks the length scaling, not the card's own
* coefficient.
BHEAD HEAD 0 V = {188.2/(1 - 0.056 + 2*sw_polycd + 1.41)*sw_poly_head_res}
BTC1 TC1 0 V = {-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}

.control

* cold end
alterparam xhigh_temp = -40
reset
option temp = -40
op
let dt = -40 - 25
let rhead = v(HEAD)*(1 - 4.3e-4*dt - 1.3e-5*dt^2)
let rraw = 0.075/i(VRAW)
let rfix = 0.075/i(VFIX)
let rcard = (rraw - 2*rhead)*(1 + v(TC1)*dt + 2.7e-6*dt^2) + 2*rhead
let err = 100*(rfix/rcard - 1)
set rfix_m40 = $&rfix
set rraw_m40 = $&rraw
set err_m40 = $&err

* room
alterparam xhigh_temp = 27
reset
option temp = 27
op
let dt = 27 - 25
let rhead = v(HEAD)*(1 - 4.3e-4*dt - 1.3e-5*dt^2)
let rraw = 0.075/i(VRAW)
let rfix = 0.075/i(VFIX)
let rcard = (rraw - 2*rhead)*(1 + v(TC1)*dt + 2.7e-6*dt^2) + 2*rhead
let err = 100*(rfix/rcard - 1)
set rfix_27 = $&rfix
set rraw_27 = $&rraw
set err_27 = $&err

* hot end
alterparam xhigh_temp = 125
reset
option temp = 125
op
let dt = 125 - 25
let rhead = v(HEAD)*(1 - 4.3e-4*dt - 1.3e-5*dt^2)
let rraw = 0.075/i(VRAW)
let rfix = 0.075/i(VFIX)
let rcard = (rraw - 2*rhead)*(1 + v(TC1)*dt + 2.7e-6*dt^2) + 2*rhead
let err = 100*(rfix/rcard - 1)
set rfix_125 = $&rfix
set rraw_125 = $&rraw
set err_125 = $&err

* RESULTS
let r_m40_kohm = $rfix_m40/1000
let r_27_kohm = $rfix_27/1000
let r_125_kohm = $rfix_125/1000
let raw_m40_kohm = $rraw_m40/1000
let raw_125_kohm = $rraw_125/1000
let tc_error_pct = abs($err_m40)
if abs($err_27) > tc_error_pct
  let tc_error_pct = abs($err_27)
end
if abs($err_125) > tc_error_pct
  let tc_error_pct = abs($err_125)
end
let raw_error_pct = 100*(raw_125_kohm/r_125_kohm - 1)
print r_m40_kohm r_27_kohm r_125_kohm raw_m40_kohm raw_125_kohm tc_error_pct raw_error_pct
.endc
.end
