* SAR start control
.subckt sar_control CLK EOC SMP CLR EN VDD VSS

* buffer sample clock
XSMBN SMPB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ fan-out of five into the last stage
XSMBP SMPB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ twice the NMOS
XSMON SMP SMPB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 18 driver inputs and wiring, 140 fF
XSMOP SMP SMPB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twice the NMOS

* delay clock for the clear
* Short-channel stages into gate-oxide loads give the least spread over corners,
* about two to one, where long-channel stages give nearly three to one.
XDL1N DL1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, the load sets the delay
XDL1P DL1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS
XDL1C VSS DL1 VSS VSS sky130_fd_pr__nfet_01v8 w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ 75 fF gate load, 0.5 ns a stage
XDL2N DL2 DL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, the load sets the delay
XDL2P DL2 DL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS
XDL2C VSS DL2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ 75 fF gate load, 0.5 ns a stage
XDL3N DL3 DL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, the load sets the delay
XDL3P DL3 DL2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS
XDL3C VSS DL3 VSS VSS sky130_fd_pr__nfet_01v8 w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ 75 fF gate load, 0.5 ns a stage
XDL4N DL4 DL3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, the load sets the delay
XDL4P DL4 DL3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS
XDL4C VSS DL4 VSS VSS sky130_fd_pr__nfet_01v8 w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ 75 fF gate load, 0.5 ns a stage

* square slow edge
XDL5N DL5 DL4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XDL5P DL5 DL4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS
XDELN DEL DL5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XDELP DEL DL5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS

* gate clear with clock, so that it falls with CLK
XCGN1 CLRN CLK CGX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ CLK next to the output for a fast fall of CLR
XCGN2 CGX DEL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series, doubled
XCGP1 CLRN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fast rise, so that CLR falls within 0.3 ns of CLK
XCGP2 CLRN DEL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NAND pull-up
XCLRN CLR CLRN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ ten cells and wiring, 70 fF
XCLRP CLR CLRN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice the NMOS

* enable loop
XENP1 ENX1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ three in series, three times the NMOS
XENP2 ENX2 CLR ENX1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ three in series
XENP3 ENX EOC ENX2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ three in series
XENN1 ENX CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR pull-down
XENN2 ENX CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR pull-down
XENN3 ENX EOC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR pull-down
XENBN ENB ENX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XENBP ENB ENX VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS
XENON EN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ core input and cell 9, 20 fF
XENOP EN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the NMOS
.ends sar_control
