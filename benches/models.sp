* Bench models of the bank cells that feed a slice, never part of the slice

* Clock driver. The bank's driver serves drive_slices slices on one node. An ideal reference clock
* drives a pre-driver inverter, which drives the output inverter. Both are of the slice's device kinds,
* in fingers of 5 um, and both draw from the driver's own supply DVDD so that its energy is seen.
* The slice's pin is sensed, and a controlled source draws the other slices' current from the same node.
.param drive_wp = 120       $ output pMOS width for each slice served, um
.param drive_wn = 60        $ output nMOS width for each slice served, um
.param drive_fanout = 4     $ output stage over pre-driver width
.param drive_slices = 7     $ slices on the node, this one included
.subckt ckdriver CKREF CK DVDD AVSS
XPP CKM CKREF DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m={drive_wp*drive_slices/drive_fanout/5}
XPN CKM CKREF AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m={drive_wn*drive_slices/drive_fanout/5}
XOP CKD CKM DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m={drive_wp*drive_slices/5}
XON CKD CKM AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m={drive_wn*drive_slices/5}
VPIN CKD CK 0
FOTHERS CKD AVSS VPIN {drive_slices - 1}
.ends ckdriver

* Latch body bias. A source at vbl_level behind vbl_resistance feeds the VBL node that the bank's slices
* share, and a controlled source draws the other slices' current from it. The source takes its current
* from AVDD, so AVDD pays this slice's share.
.param vbl_level = 0.40     $ VBL with no load, V
.param vbl_resistance = 20k $ output resistance
.param vbl_slices = 7       $ slices on the node, this one included
.subckt vblsource VBL AVDD AVSS
BSRC AVDD VBLN I = ({vbl_level} + V(AVSS) - V(VBLN))/{vbl_resistance}
VPIN VBLN VBL 0
FOTHERS VBLN AVSS VPIN {vbl_slices - 1}
.ends vblsource

* Regulated rail. The pass device holds min(AVDD - rail_dropout, rail_level) through rail_resistance,
* its 1/gm at the clock rate where the loop has no gain left, and can only source. The other slices'
* current is drawn on the same edges and returned to AVDD, so AVDD pays this slice's share alone.
* The bleed is a requirement of the regulator cell: with CK low the slices push current into the rail
* through their latch pMOS, and at the hot corners a rail that only sources floats up toward AVDD.
.param rail_level = 0.85    $ regulated level, V
.param rail_dropout = 0.05  $ least headroom of the pass device, V
.param rail_resistance = 100 $ output impedance at the clock rate
.param rail_decoupling = 2p $ decoupling to AVSS
.param rail_slices = 7      $ slices on the rail, this one included
.param rail_bleed = 40u     $ least current drawn from the rail at its level (divider and bleed)
.subckt regulator VDDR AVDD AVSS
BREG AVDD VREG I = max(0, min(V(AVDD,AVSS) - {rail_dropout}, {rail_level}) + V(AVSS) - V(VREG))/{rail_resistance}
CREG VREG AVSS {rail_decoupling}
RBLEED VREG AVSS {rail_level/rail_bleed}
VPIN VREG VDDR 0
FOTHERS VREG AVDD VPIN {rail_slices - 1}
.ends regulator
