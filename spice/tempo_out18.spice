* tempo_out18
.subckt tempo_out18 vdd vss vccd in clk_1v8
* No device connects to vdd. in swings to vdd and reaches gates only, so no current can flow
* from vdd into vccd, whether or not vccd is up. The PMOS sit in a well of their own on vccd.

* INPUT INVERTER
* The PMOS gate sits up to 3.4 V above its source while in is high, which the 5 V oxide takes.
xpinput middle in vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, to limit the current through both devices while in crosses their thresholds
xninput middle in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the PMOS; with in at vdd it is far the stronger

* OUTPUT DRIVER
xpdrive clk_1v8 middle vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 ns rise into 50 fF at the slow corner; L=1 leaks far less than L=0.5 at 125 C
xndrive clk_1v8 middle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 7.5 ns fall at the slow corner, close enough to the rise that the duty moves by 0.1%

* WIRE LOADS
cwmiddle middle vss 2f
.ends tempo_out18
