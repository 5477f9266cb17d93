* camis_tail
.subckt camis_tail SRC_INP SRC_INN VBN_TAIL VBN_CASC VSSA
xres_inp VSSA bottom_inp VSSA sky130_fd_pr__res_high_po_2p85 l=52   $ 6 kOhm, 0.12 V drop, 150 um2
xres_inn VSSA bottom_inn VSSA sky130_fd_pr__res_high_po_2p85 l=52   $ matched
xsource_inp middle_inp VBN_TAIL bottom_inp VSSA sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6   $ 80 um2, gm/ID 17
xsource_inn middle_inn VBN_TAIL bottom_inn VSSA sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6   $ matched
xcascode_inp SRC_INP VBN_CASC middle_inp VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6   $ low Vdsat, noise negligible
xcascode_inn SRC_INN VBN_CASC middle_inn VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6   $ matched
.ends camis_tail
