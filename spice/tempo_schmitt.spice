* tempo_schmitt
.subckt tempo_schmitt vdd vss vring nbias pbias in out

* INPUT STAGE
* Starved to ibias/2 by two bias units a side, so it draws little while the input edge crosses the dead band.
xpstarve0 pstarve pbias vring vring sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpstarve1 pstarve pbias vring vring sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Narrow long NMOS and wide short PMOS against the keeper put the trip points at 66% and 33% of vring
* at typical, 64 to 69% and 33 to 34% over the corners (make schmitt-trip).
xpin trigger in pstarve vring sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=3 ad=0.174 as=0.174 pd=1.78 ps=1.78
xnin trigger in nstarve vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnstarve0 nstarve nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnstarve1 nstarve nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* KEEPER
* One bias unit a side (ibias/4) holds the trigger node, and the input stage must overcome it to switch.
* The hysteresis is the sum of the input devices' VGS at that current less vring.
xpkeepstarve pkeep pbias vring vring sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpkeep trigger held pkeep vring sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnkeep trigger held nkeep vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnkeepstarve nkeep nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INVERTERS ON VRING
* Minimum devices. The trigger node's edge takes 43 to 68 ns (10 to 90%) over the corners, and these
* inverters conduct through it, which costs little at 250 kHz.
xpheld held trigger vring vring sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnheld held trigger vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpheldbar heldbar held vring vring sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnheldbar heldbar held vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LEVEL SHIFTER
* The pull-downs see only vring on their gates, so they are short and wide against long narrow latch PMOS at 5 V.
xnshift shiftbar held vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnshiftbar shift heldbar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpshift shiftbar shift vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpshiftbar shift shiftbar vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT DRIVER
* Sized for 10-90% edges well under 20 ns into 100 fF at 3.0 V and the slow corner.
xpout out shiftbar vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnout out shiftbar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
cwtrigger trigger vss 2f
cwheld held vss 3f
cwheldbar heldbar vss 2f
cwshift shift vss 2f
cwshiftbar shiftbar vss 3f
cwpstarve pstarve vss 1f
cwnstarve nstarve vss 1f
.ends tempo_schmitt
