* Bias with the band pins
.subckt bias b0 b1 b2 nbias pbias vpre_s vpre_l vth_hi vth_lo vth_lm vdd vss
.ends bias
