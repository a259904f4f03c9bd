* Impadine top level: the four leaf cells, the lumped inductors and the gate-resistance estimate

* GATE RESISTANCE ESTIMATE
* Distributed poly of fingers contacted at both ends, one poly contact at each end of every finger,
* and the metal strap. The kit's sheet and contact parameters follow the res corner.
.subckt lna_gate_resistance a b fingers=120 finger_w=2 gate_l=0.15 strap=0.3
r_est a b {sw_rp1*finger_w/gate_l/(12*fingers) + sw_rcp1/(2*fingers) + strap}
.ends

* AMPLIFIER
* The degenerated cascode from the pad inwards, without the pad's shunt elements.
.subckt lna_amp pad rfout vdd vss_in vss_out
.param f_center=2.14g q_onchip=8 ls_value=1n ld_value=5n
* strap from the layout: M1's met1 and met2 straps fed from the cell's left edge, and one mcon at each finger end
xrg pad g lna_gate_resistance fingers=120 finger_w=2 gate_l=0.15 strap=0.67
xcore g s d vdd vss_in vss_out lna_core
ls s ls_loss {ls_value}
rls ls_loss vss_in {6.2831853*f_center*ls_value/q_onchip}
ld vdd ld_loss {ld_value}
rld ld_loss d {6.2831853*f_center*ld_value/q_onchip}
xout d rfout vss_out lna_outmatch
.ends

* WHOLE CIRCUIT
.subckt lna rfin rfout iref en vdd vss_in vss_out
xpad rfin vss_in vss_out lna_padcap
xbias iref en rfin vdd vss_in vss_out lna_bias
xamp rfin rfout vdd vss_in vss_out lna_amp
.ends
