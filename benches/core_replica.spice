* The drawn core's devices are renumbered on extraction, so benches read the operating
* point of its pair and return sources on replicas. Each replica copies the terminal
* voltages of its device through a unity buffer and loads the core with nothing.
.subckt core_replica drain_inp drain_inn inp inn src_inp src_inn return_holdp return_holdn return_top_holdp return_top_holdn holdp holdn int_pb vbp_return vdda vssa

* TERMINAL COPIES
ecopy_drain_inp copy_drain_inp vssa drain_inp vssa 1
ecopy_drain_inn copy_drain_inn vssa drain_inn vssa 1
ecopy_inp copy_inp vssa inp vssa 1
ecopy_inn copy_inn vssa inn vssa 1
ecopy_src_inp copy_src_inp vssa src_inp vssa 1
ecopy_src_inn copy_src_inn vssa src_inn vssa 1
ecopy_return_holdp copy_return_holdp vssa return_holdp vssa 1
ecopy_return_holdn copy_return_holdn vssa return_holdn vssa 1
ecopy_return_top_holdp copy_return_top_holdp vssa return_top_holdp vssa 1
ecopy_return_top_holdn copy_return_top_holdn vssa return_top_holdn vssa 1
ecopy_holdp copy_holdp vssa holdp vssa 1
ecopy_holdn copy_holdn vssa holdn vssa 1
ecopy_int_pb copy_int_pb vssa int_pb vssa 1
ecopy_vbp_return copy_vbp_return vssa vbp_return vssa 1
ecopy_vdda copy_vdda vssa vdda vssa 1

* INPUT PAIR
* One drawn finger, whose Vdsat and gmb/gm equal the whole device's.
xpair_inp copy_drain_inp copy_inp copy_src_inp vssa sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58   $ camis_core finger
xpair_inn copy_drain_inn copy_inn copy_src_inn vssa sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* RETURN SOURCES
xreturn_holdp copy_return_holdp copy_vbp_return copy_return_top_holdp copy_vdda sky130_fd_pr__pfet_01v8_lvt w=15 l=1.5 ad=4.35 as=4.35 pd=30.58 ps=30.58   $ camis_core finger
xreturn_holdn copy_return_holdn copy_vbp_return copy_return_top_holdn copy_vdda sky130_fd_pr__pfet_01v8_lvt w=15 l=1.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* PMOS STEERING CASCODES
xsteer_holdp copy_holdp copy_int_pb copy_return_holdp copy_vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ camis_core finger
xsteer_holdn copy_holdn copy_int_pb copy_return_holdn copy_vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends core_replica
