* Trial netlist of ambient_dac. Its sizes are still changing, so the tests only run the benches on it.
.subckt ambient_dac IREF OUT B0 B1 B2 FAST_START VDD VSS
XCORE OUT VDD VGF IREF VC ON1 ON2 ON3 ON4 ON5 ON6 ON7 OFF1 OFF2 OFF3 OFF4 OFF5 OFF6 OFF7 VSS dac_core
XMNB PB VGF SB VSS sky130_fd_pr__nfet_01v8 w=28 l=8 nf=2
XRB_0 RBn1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_1 RBn2 RBn1 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_2 RBn3 RBn2 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_3 RBn4 RBn3 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_4 RBn5 RBn4 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_5 RBn6 RBn5 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_6 RBn7 RBn6 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_7 RBn8 RBn7 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_8 RBn9 RBn8 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_9 RBn10 RBn9 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_10 RBn11 RBn10 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_11 RBn12 RBn11 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_12 RBn13 RBn12 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_13 RBn14 RBn13 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_14 RBn15 RBn14 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_15 RBn16 RBn15 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_16 RBn17 RBn16 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_17 RBn18 RBn17 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_18 RBn19 RBn18 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_19 RBn20 RBn19 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_20 RBn21 RBn20 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_21 RBn22 RBn21 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_22 RBn23 RBn22 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_23 RBn24 RBn23 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_24 RBn25 RBn24 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_25 RBn26 RBn25 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_26 RBn27 RBn26 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_27 RBn28 RBn27 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_28 RBn29 RBn28 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_29 RBn30 RBn29 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_30 RBn31 RBn30 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRB_31 SB RBn31 VSS sky130_fd_pr__res_high_po_0p35 l=10
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=10
XMPC VC PB VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=2 nf=9
XMCV VC VC CX VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2
XRX_0 RXn1 DV VSS sky130_fd_pr__res_high_po_0p35 l=10
XRX_1 RXn2 RXn1 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRX_2 RXn3 RXn2 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRX_3 RXn4 RXn3 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRX_4 RXn5 RXn4 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRX_5 RXn6 RXn5 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRX_6 RXn7 RXn6 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRX_7 RXn8 RXn7 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRX_8 RXn9 RXn8 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRX_9 RXn10 RXn9 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRX_10 RXn11 RXn10 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRX_11 RXn12 RXn11 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRX_12 RXn13 RXn12 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRX_13 RXn14 RXn13 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRX_14 RXn15 RXn14 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRX_15 RXn16 RXn15 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRX_16 RXn17 RXn16 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRX_17 RXn18 RXn17 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRX_18 RXn19 RXn18 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRX_19 CX RXn19 VSS sky130_fd_pr__res_high_po_0p35 l=10
XMNV DV VGF SV VSS sky130_fd_pr__nfet_01v8 w=28 l=8 nf=2
XRV_0 RVn1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_1 RVn2 RVn1 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_2 RVn3 RVn2 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_3 RVn4 RVn3 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_4 RVn5 RVn4 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_5 RVn6 RVn5 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_6 RVn7 RVn6 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_7 RVn8 RVn7 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_8 RVn9 RVn8 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_9 RVn10 RVn9 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_10 RVn11 RVn10 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_11 RVn12 RVn11 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_12 RVn13 RVn12 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_13 RVn14 RVn13 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_14 RVn15 RVn14 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_15 RVn16 RVn15 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_16 RVn17 RVn16 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_17 RVn18 RVn17 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_18 RVn19 RVn18 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_19 RVn20 RVn19 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_20 RVn21 RVn20 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_21 RVn22 RVn21 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_22 RVn23 RVn22 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_23 RVn24 RVn23 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_24 RVn25 RVn24 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_25 RVn26 RVn25 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_26 RVn27 RVn26 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_27 RVn28 RVn27 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_28 RVn29 RVn28 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_29 RVn30 RVn29 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_30 RVn31 RVn30 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRV_31 SV RVn31 VSS sky130_fd_pr__res_high_po_0p35 l=10
XMPT NT PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1
XMNT NT NT VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=4 nf=1
XMNS VPB NT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1
XMPR VPB VPB IREF IREF sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
XMPE0 FE1 VPB IREF IREF sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1
XMPE1 FE2 VPB FE1 IREF sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1
XMPE2 FE3 VPB FE2 IREF sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1
XMPE3 VGF VPB FE3 IREF sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1
XMPS VGF FSB IREF IREF sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
XIFSp FSB FAST_START VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XIFSn FSB FAST_START VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XCF VGF VSS sky130_fd_pr__cap_mim_m3_1 w=50.0 l=50.0
XG1p0 G1s0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XG1p1 G1s1 B1 G1s0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XG1p2 NT1 B2 G1s1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XG1n0 NT1 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XG1n1 NT1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XG1n2 NT1 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XG2p0 G2s0 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XG2p1 NT2 B2 G2s0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XG2n0 NT2 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XG2n1 NT2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XG3p0 G3s B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XG3p1 NT3 B1 G3s VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XG3p2 NT3 B0 G3s VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XG3n0 NT3 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XG3n1 NT3 B1 G3m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XG3n2 G3m B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XG4p NT4 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XG4n NT4 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XG5p0 NT5 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XG5p1 G5s B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XG5p2 NT5 B0 G5s VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XG5n0 NT5 B2 G5m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XG5n1 G5m B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XG5n2 G5m B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XG6p0 NT6 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XG6p1 NT6 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XG6n0 G6s0 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XG6n1 NT6 B1 G6s0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XG7p0 NT7 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XG7p1 NT7 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XG7p2 NT7 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XG7n0 G7s0 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XG7n1 G7s1 B1 G7s0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XG7n2 NT7 B0 G7s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XGT1p T1 NT1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XGT1n T1 NT1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XDON1p ON1 NT1 VC VC sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
XDON1n ON1 NT1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
XDOFF1p OFF1 T1 VC VC sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
XDOFF1n OFF1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
XGT2p T2 NT2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XGT2n T2 NT2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XDON2p ON2 NT2 VC VC sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
XDON2n ON2 NT2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
XDOFF2p OFF2 T2 VC VC sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
XDOFF2n OFF2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
XGT3p T3 NT3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XGT3n T3 NT3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XDON3p ON3 NT3 VC VC sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
XDON3n ON3 NT3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
XDOFF3p OFF3 T3 VC VC sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
XDOFF3n OFF3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
XGT4p T4 NT4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XGT4n T4 NT4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XDON4p ON4 NT4 VC VC sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
XDON4n ON4 NT4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
XDOFF4p OFF4 T4 VC VC sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
XDOFF4n OFF4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
XGT5p T5 NT5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XGT5n T5 NT5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XDON5p ON5 NT5 VC VC sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
XDON5n ON5 NT5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
XDOFF5p OFF5 T5 VC VC sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
XDOFF5n OFF5 T5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
XGT6p T6 NT6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XGT6n T6 NT6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XDON6p ON6 NT6 VC VC sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
XDON6n ON6 NT6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
XDOFF6p OFF6 T6 VC VC sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
XDOFF6n OFF6 T6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
XGT7p T7 NT7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XGT7n T7 NT7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XDON7p ON7 NT7 VC VC sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
XDON7n ON7 NT7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
XDOFF7p OFF7 T7 VC VC sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
XDOFF7n OFF7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
.ends ambient_dac
