* vardo12_tfrtp_1: static master-slave toggle flop, Q toggling on each CLK rise and cleared while RESET_B is low.
* The clock group makes clkn = !CLK and clkp = CLK. The master latch (m1, m2, mf) is transparent
* while CLK is low and the slave latch (s1, s2, sf) while CLK is high. The master's input gate
* XM1 takes s1, the slave's storage node (Q_N), so the master holds !Q before the rise and the
* slave passes m2 = !s1 onto s1 at the rise. RESET_B enters the NAND of each latch, which drives
* m2 and sf high, so s1 goes high and Q low in either clock phase.
* Sizing: the clock inverters 0.42 nfet and 0.64 pfet, as sky130_fd_sc_hd__dfrtp_1 has them. The
* master's NAND has 0.64 pfets against its two 0.42 nfets in series, which sets its rise near
* its fall, and the slave's forward inverter is 0.42/0.64. Transmission gates and the clocked
* feedback stages are at the least W of 0.42, because the feedback gate is off whenever the
* forward gate drives the node. The output inverter is 0.65 nfet and 1.0 pfet, the output
* stage of sky130_fd_sc_hd__dfrtp_1.
* vardo group clock XCKN XCKP XCBN XCBP
* vardo group master XM1N XM1P XM2NA XM2NB XM2PA XM2PB XMFN XMFP XMKN XMKP
* vardo group slave XS1N XS1P XS2N XS2P XSFNA XSFNB XSFPA XSFPB XSKN XSKP
* vardo group output XQN XQP
* vardo place width 28
* vardo place n XCKN/f = XCBN | - | XM2NA/f ~ XM2NB/f | - | XMKN | XMFN/f | - | XM1N/f | - | XS1N = XSKN/f | XSFNB = XSFNA | XS2N | XQN
* vardo place p - | XCBP/f = XCKP | - | - | XM2PB | XMFP = XMKP | XM2PA | XM1P/f | XS1P/f | - | XSKP/f | XSFPB = XSFPA/f | XS2P/f | XQP/f
.subckt vardo12_tfrtp_1 CLK RESET_B VGND VNB VPB VPWR Q
* CLOCK
XCKN clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XCKP clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XCBN clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XCBP clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
* MASTER
XM1N m1 clkn s1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XM1P m1 clkp s1 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XM2NA m2 m1 mr VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XM2NB mr RESET_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XM2PA m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XM2PB m2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XMFN mf m2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMFP mf m2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMKN m1 clkp mf VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMKP m1 clkn mf VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* SLAVE
XS1N s1 clkp m2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XS1P s1 clkn m2 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XS2N s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XS2P s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XSFNA sf s2 sr VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XSFNB sr RESET_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XSFPA sf s2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XSFPB sf RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XSKN s1 clkn sf VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XSKP s1 clkp sf VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* OUTPUT
XQN Q s1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XQP Q s1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ends
