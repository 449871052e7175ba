* bistable__edff_1: transmission-gate master-slave D flip-flop with enable (hold mux), rising edge, drive 1
* Diffusion areas and perimeters are estimates for a single-finger device with a
* 0.29 um contacted diffusion on each side. A series node between two stacked
* devices is an uncontacted 0.21 um strip instead, and each device takes half of it.
* sa and sb are the stress rule's (cells/stress_rule.toml), written by bistable stress own.
.subckt bistable__edff_1 CLK D DE VGND VNB VPB VPWR Q

* clock buffers
Xclock_inv_n clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.2616 sb=0.667
Xclock_inv_p clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.2608 sb=0.6624
Xclock_buf_n clkp clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.2616 sb=0.667
Xclock_buf_p clkp clkb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.2608 sb=0.6624

* enable inverter
Xenable_inv_n de_b DE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.2616 sb=0.667
Xenable_inv_p de_b DE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 sa=0.2608 sb=0.6624

* hold mux, data_b = !(DE ? D : slave_fb)
* slave_fb is the slave's feedback inverter output, which has Q's level and is
* driven in both clock phases. The select devices sit next to data_b and the data
* devices next to the rails.
Xhold_mux_d_p_top hold_mux_d_up D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.147 as=0.406 pd=1.61 ps=3.38 sa=2.559 sb=0.2633
Xhold_mux_d_p_bottom data_b de_b hold_mux_d_up VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.147 pd=3.38 ps=1.61 sa=0.7734 sb=1.209
Xhold_mux_d_n_top data_b DE hold_mux_d_down VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.0882 pd=2.26 ps=1.05 sa=0.632 sb=1.175
Xhold_mux_d_n_bottom hold_mux_d_down D VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.2436 pd=1.05 ps=2.26 sa=1.672 sb=0.3388
Xhold_mux_q_p_top hold_mux_q_up slave_fb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.147 as=0.406 pd=1.61 ps=3.38 sa=1.06 sb=0.5872
Xhold_mux_q_p_bottom data_b DE hold_mux_q_up VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.147 pd=3.38 ps=1.61 sa=0.7734 sb=1.209
Xhold_mux_q_n_top data_b de_b hold_mux_q_down VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.0882 pd=2.26 ps=1.05 sa=0.632 sb=1.175
Xhold_mux_q_n_bottom hold_mux_q_down slave_fb VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.2436 pd=1.05 ps=2.26 sa=0.9233 sb=0.7383

* master latch, transparent while CLK is low
Xmaster_gate_n data_b clkb master VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.632 sb=1.175
Xmaster_gate_p data_b clkp master VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0.7734 sb=1.209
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
.ends bistable__edff_1
