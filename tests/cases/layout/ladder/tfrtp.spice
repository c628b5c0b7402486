* ladder_tfrtp: toggle flop on CLK rise, RESET_B low clears Q, Q_N (s1) taken back as D
* vardo group clock XCKN XCKP XCBN XCBP
* vardo group master XM1N XM1P XM2NA XM2NB XM2PA XM2PB XMFN XMFP XMKN XMKP
* vardo group slave XS1N XS1P XS2N XS2P XSFNA XSFNB XSFPA XSFPB XSKN XSKP
* vardo group output XQN XQP
.subckt ladder_tfrtp CLK RESET_B VGND VNB VPB VPWR Q
XCKN clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XCKP clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XCBN clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XCBP clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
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
XQN Q s1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XQP Q s1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ends
