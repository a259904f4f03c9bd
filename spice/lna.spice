* GATE RESISTANCE ESTIMATE
* Distributed poly of fingers contacted at one end, one poly contact a finger, and the metal strap.
* The kit's sheet and contact parameters follow the res corner.
.subckt lna_gate_resistance a b fingers=120 finger_w=2 gate_l=0.15 strap=0.45
r_est a b {sw_rp1*finger_w/gate_l/(3*fingers) + sw_rcp1/fingers + strap}
.ends

* PAD ESTIMATES
* The kit has no pad device, so each RF pad is a plain capacitor that follows the cap corner through
* pad_scale. The input pad's met1 shield on vss_in lies over the substrate, which only vss_out taps.
.subckt lna_pad_estimate pad vss sub
* 80 um met5 pad over its met1 shield, area 61 fF and fringe 14 fF
c_pad pad vss {75f*pad_scale}
* the shield over the substrate, area 165 fF and fringe 13 fF
c_shield vss sub {180f*pad_scale}
.ends

* AMPLIFIER
* The degenerated cascode from the pad inwards, without the pad's shunt elements.
.subckt lna_amp pad rfout vdd vss_in vss_out
* Ls of 1.3 nH holds mu above 1.05 at the locked corners with ground returns of up to 0.75 nH each. It
* lowers M1's gain near 5.6 GHz, where the two returns resonate with the couplings between the grounds.
.param f_center=2.14g q_onchip=8 ls_value=1.3n ld_value=5n
* strap from the layout: M1's met1 to met3 strap below the row, fed from the cell's left edge, and one mcon a finger
xrg pad g lna_gate_resistance fingers=120 finger_w=2 gate_l=0.15 strap=0.45
xcore g s d vdd vss_in vss_out lna_core
ls s ls_loss {ls_value}
rls ls_loss vss_in {6.2831853*f_center*ls_value/q_onchip}
ld vdd ld_loss {ld_value}
rld ld_loss d {6.2831853*f_center*ld_value/q_onchip}
xout d rfout vdd vss_out lna_outmatch
* output pad, drawn as the input one
c_out_pad rfout vss_out {75f*pad_scale}
.ends

* WHOLE CIRCUIT
.subckt lna rfin rfout iref en vdd vss_in vss_out
xpad rfin vdd vss_in vss_out lna_padcap
xpad_estimate rfin vss_in vss_out lna_pad_estimate
xbias iref en rfin vdd vss_in vss_out lna_bias
xamp rfin rfout vdd vss_in vss_out lna_amp
.ends
