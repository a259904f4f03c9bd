* Board side of every bench: the input network in front of rfin, the supply lead and the two ground returns

.param lg_value=9.4n lg_q=30 c_block=22p l_supply=1n
.param l_ground=0.5n l_ground_in={l_ground} l_ground_out={l_ground} k_ground=0

.subckt lna_board src rfin vdd_supply vdd vss_in vss_out
* DC BLOCK AND GATE INDUCTOR
* Lg keeps one value at every corner, with its loss set for a Q of 30 at 2.14 GHz.
c_block src lg_in {c_block}
lg lg_in lg_loss {lg_value}
rlg lg_loss rfin {6.2831853*2.14g*lg_value/lg_q}

* SUPPLY LEAD
l_vdd vdd_supply vdd_loss {l_supply}
r_vdd vdd_loss vdd 0.5

* GROUND RETURNS
* l_ground sets both returns unless l_ground_in or l_ground_out is given. Both wires run from the chip to the
* package ground side by side, so k_ground is positive with the dots at the chip ends.
l_vss_in vss_in vss_in_loss {l_ground_in}
r_vss_in vss_in_loss 0 0.1
l_vss_out vss_out vss_out_loss {l_ground_out}
r_vss_out vss_out_loss 0 0.1
k_ground l_vss_in l_vss_out {k_ground}
.ends
