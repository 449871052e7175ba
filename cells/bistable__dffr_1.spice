* bistable__dffr_1: transmission-gate master-slave D flip-flop, rising edge, asynchronous active-low reset, drive 1
* Diffusion areas and perimeters are estimates for a single-finger device with a
* 0.29 um contacted diffusion on each side. sa and sb are the stress rule's
* (cells/stress_rule.toml), written by bistable stress own.
.subckt bistable__dffr_1 CLK D RESET_B VGND VNB VPB VPWR Q

* clock buffers
Xclock_inv_n clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.2616 sb=0.667
Xclock_inv_p clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.2608 sb=0.6624
Xclock_buf_n clkp clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.2616 sb=0.667
Xclock_buf_p clkp clkb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.2608 sb=0.6624

* data input inverter
Xdata_inv_n data_b D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=1.672 sb=0.3388
Xdata_inv_p data_b D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=2.559 sb=0.2633

* reset inverter
Xreset_inv_n reset RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.2616 sb=0.667
Xreset_inv_p reset RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.2608 sb=0.6624

* master latch, transparent while CLK is low
* master_b is a NOR of master and reset, so it is low in reset at either CLK level;
* with CLK low the master node itself still follows data_b.
Xmaster_gate_n data_b clkb master VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=1.699 sb=1.699
Xmaster_gate_p data_b clkp master VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=1.357 sb=1.357
Xmaster_nor_pull_down_master_n master_b master VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.632 sb=0.6995
Xmaster_nor_pull_down_reset_n master_b reset VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.632 sb=0.6995
Xmaster_nor_pull_up_reset_p master_nor_stack reset VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=1.06 sb=0.5872
Xmaster_nor_pull_up_master_p master_b master master_nor_stack VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=1.357 sb=1.357
Xmaster_feedback_n master_fb master_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.9233 sb=0.7383
Xmaster_feedback_p master_fb master_b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=1.06 sb=0.5872
Xmaster_hold_n master_fb clkp master VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=1.699 sb=1.699
Xmaster_hold_p master_fb clkb master VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=1.357 sb=1.357

* slave latch, transparent while CLK is high
* slave_b is a NAND of slave and RESET_B. In reset with CLK low the slave gate is
* off, and the hold loop brings slave low behind slave_b.
Xslave_gate_n master_b clkp slave VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.632 sb=1.175
Xslave_gate_p master_b clkb slave VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=1.357 sb=1.357
Xslave_nand_pull_down_slave_n slave_b slave slave_nand_stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.2615 sb=1.378
Xslave_nand_pull_down_reset_n slave_nand_stack RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.9233 sb=0.7383
Xslave_nand_pull_up_slave_p slave_b slave VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=1.06 sb=0.5872
Xslave_nand_pull_up_reset_p slave_b RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=1.06 sb=0.5872
Xslave_feedback_n slave_fb slave_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.9233 sb=0.7383
Xslave_feedback_p slave_fb slave_b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=1.06 sb=0.5872
Xslave_hold_n slave_fb clkb slave VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=1.699 sb=1.699
Xslave_hold_p slave_fb clkp slave VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=1.357 sb=1.357

* output inverter
Xoutput_n Q slave_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.2616 sb=0.667
Xoutput_p Q slave_b VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0.2608 sb=0.6624
.ends bistable__dffr_1
