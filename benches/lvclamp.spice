* The 1.8 V supply clamp of the SKY130 pad ring, copied from the kit (sky130A, library sky130_fd_io, cell
* sky130_fd_io__top_lvclamp in libs.ref/sky130_fd_io/spice/sky130_fd_io.spice), devices and sizes unchanged.
* The kit's netlist gives its MOS no drain and source junctions, so AD, AS, PD and PS were added for each
* 7 um finger from the cell's own sd of 0.28 um (one contacted diffusion shared by two fingers): 0.98 um^2
* and 7.28 um a side. The kit's topography, area and perim instance values are dropped, because the
* nfet_01v8 and pfet_01v8 cards of the combined models take no such parameters.
.subckt lvclamp drn_lvc ogc_lvc src_bdy_lvc

* RC TRIGGER
XRrc_res g_pdpre_lvc1 drn_lvc sky130_fd_pr__res_generic_po m=1 w=0.33 l=1950
Xncap src_bdy_lvc g_pdpre_lvc1 src_bdy_lvc src_bdy_lvc sky130_fd_pr__nfet_01v8 m=6 w=7.00 l=8.00
+ mult=1 sa=265e-3 sb=265e-3 sd=280e-3 ad=0.98 as=0.98 pd=7.28 ps=7.28
XI57 src_bdy_lvc g_pdpre_lvc1 src_bdy_lvc src_bdy_lvc sky130_fd_pr__nfet_01v8 m=5 w=7.00 l=4.00
+ mult=1 sa=265e-3 sb=265e-3 sd=280e-3 ad=0.98 as=0.98 pd=7.28 ps=7.28

* PRE-DRIVER
Xpre_n1 g_nclamp_lvc1 g_pdpre_lvc1 src_bdy_lvc src_bdy_lvc sky130_fd_pr__nfet_01v8 m=2 w=7.00 l=0.18
+ mult=1 sa=265e-3 sb=265e-3 sd=280e-3 ad=0.98 as=0.98 pd=7.28 ps=7.28
Xpre_p1 g_nclamp_lvc1 g_pdpre_lvc1 drn_lvc drn_lvc sky130_fd_pr__pfet_01v8 m=20 w=7.00 l=0.18
+ mult=1 sa=265e-3 sb=265e-3 sd=280e-3 ad=0.98 as=0.98 pd=7.28 ps=7.28

* CLAMP
* Its drain junction is the clamp's body diode from src_bdy_lvc to drn_lvc.
Xclamp_xtor drn_lvc g_nclamp_lvc1 src_bdy_lvc src_bdy_lvc sky130_fd_pr__nfet_01v8 m=204 w=7.00 l=0.18
+ mult=1 sa=265e-3 sb=265e-3 sd=280e-3 ad=0.98 as=0.98 pd=7.28 ps=7.28
.ends
