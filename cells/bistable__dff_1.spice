* bistable__dff_1: transmission-gate master-slave D flip-flop, rising edge, drive 1
* Diffusion areas and perimeters are estimates for a single-finger device with a
* 0.29 um contacted diffusion on each side. sa and sb are the stress rule's
* (cells/stress_rule.toml), written by bistable stress own.
.subckt bistable__dff_1 CLK D VGND VNB VPB VPWR Q

* clock buffers
Xclock_inv_n clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.2616 sb=0.667
Xclock_inv_p clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.2608 sb=0.6624
Xclock_buf_n clkp clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.2616 sb=0.667
Xclock_buf_p clkp clkb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.2608 sb=0.6624

* data input inverter
Xdata_inv_n data_b D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=1.672 sb=0.3388
Xdata_inv_p data_b D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=2.559 sb=0.2633

* master latch, transparent while CLK is low
Xmaster_gate_n data_b clkb master VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=1.699 sb=1.699
Xmaster_gate_p data_b clkp master VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=1.357 sb=1.357
Xmaster_forward_n master_b master VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.9233 sb=0.7383
Xmaster_forward_p master_b master VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=1.06 sb=0.5872
Xmaster_feedback_n master_fb master_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.9233 sb=0.7383
Xmaster_feedback_p master_fb master_b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=1.06 sb=0.5872
Xmaster_hold_n master_fb clkp master VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=1.699 sb=1.699
Xmaster_hold_p master_fb clkb master VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=1.357 sb=1.357

* slave latch, transparent while CLK is high
Xslave_gate_n master_b clkp slave VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=1.699 sb=1.699
Xslave_gate_p master_b clkb slave VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=1.357 sb=1.357
Xslave_forward_n slave_b slave VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.2616 sb=0.667
Xslave_forward_p slave_b slave VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.2608 sb=0.6624
Xslave_feedback_n slave_fb slave_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.9233 sb=0.7383
Xslave_feedback_p slave_fb slave_b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=1.06 sb=0.5872
Xslave_hold_n slave_fb clkb slave VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=1.699 sb=1.699
Xslave_hold_p slave_fb clkp slave VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=1.357 sb=1.357

* output inverter
Xoutput_n Q slave_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.2616 sb=0.667
Xoutput_p Q slave_b VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.2608 sb=0.6624
.ends bistable__dff_1
