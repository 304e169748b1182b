.subckt pixel VDD VSS VPH PD PR CAS SF DIFF DCAS ON OFF REFR RR CRON CROFF RA CA GR
XMFB VPH vp PD VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMN pr_x PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
XMCAS vp CAS pr_x VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
XMPR vp PR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
XCF PD vp sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 m=1
XMSF VDD vp vsf VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMB2 vsf SF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
XC1 vin vsf sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 m=20
XC2 vin vdiff sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 m=1
XMDP dp_a vin VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 m=8 ad=0.3 as=0.3 pd=2.6 ps=2.6
XMDPC vdiff DCAS dp_a VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 m=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
XMDNC vdiff CAS dn_b VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
XMDN dn_b DIFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
XMONP on_out vdiff VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 m=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
XMONN on_out ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
XMOFFP off_out vdiff VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 m=8 ad=0.3 as=0.3 pd=2.6 ps=2.6
XMOFFN off_out OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
XMR vin rst vdiff VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1 ad=0.126 as=0.126 pd=1.44 ps=1.44
XMGR vin grb vdiff VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1 ad=0.126 as=0.126 pd=1.44 ps=1.44
XMREF rst REFR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 m=1 ad=0.126 as=0.126 pd=1.44 ps=1.44
XMRA rst RA nand_x VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1 ad=0.126 as=0.126 pd=1.44 ps=1.44
XMCA nand_x CA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1 ad=0.126 as=0.126 pd=1.44 ps=1.44
XCREFR rst VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=1
XMGRIP grb GR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 m=1 ad=0.126 as=0.126 pd=1.44 ps=1.44
XMGRIN grb GR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 m=1 ad=0.126 as=0.126 pd=1.44 ps=1.44
XMON1P on_n on_out VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 m=1 ad=0.126 as=0.126 pd=1.44 ps=1.44
XMON1N on_n on_out VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 m=1 ad=0.126 as=0.126 pd=1.44 ps=1.44
XMON2P on_req on_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 m=1 ad=0.126 as=0.126 pd=1.44 ps=1.44
XMON2N on_req on_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 m=1 ad=0.126 as=0.126 pd=1.44 ps=1.44
XMOFF1P off_req off_out VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 m=1 ad=0.126 as=0.126 pd=1.44 ps=1.44
XMOFF1N off_req off_out VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 m=1 ad=0.126 as=0.126 pd=1.44 ps=1.44
XMRRON RR on_req VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1 ad=0.126 as=0.126 pd=1.44 ps=1.44
XMRROFF RR off_req VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1 ad=0.126 as=0.126 pd=1.44 ps=1.44
XMCRONA CRON RA cron_x VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1 ad=0.126 as=0.126 pd=1.44 ps=1.44
XMCRON cron_x on_req VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1 ad=0.126 as=0.126 pd=1.44 ps=1.44
XMCROFFA CROFF RA croff_x VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1 ad=0.126 as=0.126 pd=1.44 ps=1.44
XMCROFF croff_x off_req VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1 ad=0.126 as=0.126 pd=1.44 ps=1.44
.ends pixel
