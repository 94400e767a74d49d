* pkg_pdn.spice: bench-only model of the shared package supply and ground of Jiroa's transmitter and
* receiver dies. Hand-written (not generated). Bench-only: ideal R, L and C, never in the IP.
*
* .subckt pkg_pdn VIN VDD_TX VSS_TX VDD_RX VSS_RX GRET
*   VIN     the board supply: the bench's ideal source at {vdd} sits between VIN and node 0
*   VDD_TX, VSS_TX   the transmitter die's rails (the lanes' transmitters connect here)
*   VDD_RX, VSS_RX   the receiver die's rails
*   GRET    the receiver-side pin of the transmitter's ground return: a receiver-die bump of its own that
*           reaches the package ground plane at the receiver side; the common-gate device on the ground
*           return (grs_rx_fe) senses it, and no supply current flows in it
*   node 0  the package ground plane, which is also the stripline's reference (channel/pkg_channel.spice)
*
* Topology
*   VIN --R_BALL--L_BALL-- PVDD (package power plane, one node for both dies) --C_PLANE+R_PLANE-- 0
*   PVDD --R_VDD--L_VDD-- VDD_TX      VSS_TX --R_VSS--L_VSS-- 0      VDD_TX --C_DIE+R_DIE-- VSS_TX
*   PVDD --R_VDD--L_VDD-- VDD_RX      VSS_RX --R_VSS--L_VSS-- 0      VDD_RX --C_DIE+R_DIE-- VSS_RX
*   GRET --R_BUMP--L_BUMP-- 0 (at the receiver side)
*   The two dies share the ball path and the power plane (their common impedance), so the
*   transmitters' supply current reaches the receiver's rails; each die has its own bumps and decap.
*   The ground balls between the package plane and the board are folded into the ball path's loop
*   inductance (node 0 is both the plane and the board's ground). No package decoupling capacitor is
*   assumed (a harsher supply than a package that has them). The plane's inductance between the two
*   dies, 25 mm apart, is left out: one plane node serves both.
*
* Share of the 16-bit slice that this model gives the lanes in the bench
*   A slice is 17 lanes (16 bits and the forwarded clock). On each die it has, assumed here, 17 signal
*   bumps, 17 ground bumps (1:1 with the signals, the ratio of the paper's on-package link: Turner et
*   al., "Ground-Referenced Signaling for Intra-Chip and Short-Reach Chip-to-Chip Interconnects",
*   Section VIII.B; in GRS the ground also carries the signal's return current), 9 power bumps (one for
*   about two lanes), and 100 pF of on-die decoupling per lane (1.7 nF).
*   The bench simulates 4 lanes: one bit, its two neighbours and the clock lane. They get 4/17 of the
*   slice: 4 ground bumps, 2 power bumps (4/17 x 9 = 2.1), 400 pF of decap on each die, and 4/17 of the
*   slice's balls and plane. Why a share and not the whole slice: all 17 lanes run on the same clock,
*   and every charge-pump transmitter precharges on the same clock phase, so their supply currents are
*   in phase; each lane then sees the slice's impedance times 17, which is what 4/17 of the bumps and
*   decap gives 4 lanes. Giving the 4 simulated lanes the whole slice would make the supply 4x too
*   stiff. (The receiver bench also carries the whole clock tree of 16 bits on VDD_RX, so the receiver
*   side is somewhat harsher than its share.)
*
* Values (each a path from the die to the plane: bump, die pad and via stack, with the on-die grid
* from the bump to the lane's cells)
*   one bump path: 30 mohm (15 mohm of bump and vias, 15 mohm of on-die grid), 80 pH (about 25 pH of
*     C4 bump, 55 pH of via stack through the build-up layers to the plane)
*   L_VDD, R_VDD: 2 power bumps in parallel: 40 pH, 15 mohm
*   L_VSS, R_VSS: 4 ground bumps in parallel: 20 pH, 7.5 mohm
*   L_BUMP, R_BUMP (GRET): one bump: 80 pH, 30 mohm
*   C_DIE, R_DIE: 400 pF of MOS decap (4 x 100 pF, about 0.05 mm^2 of thin-oxide gate at 8.4 fF/um^2)
*     with 0.2 ohm of channel and wiring resistance (an 80 ps time constant)
*   L_BALL, R_BALL: the slice has 4 power balls, each a 0.5 nH loop (ball, core via and the ground
*     ball beside it) with 20 mohm of ball, via and plane spreading; the 4/17 share is about one ball
*     (4/17 x 4 = 0.94): 0.5 nH, 20 mohm
*   C_PLANE, R_PLANE: 4/17 of the power/ground plane pair along the slice (2 mm x 27 mm, 25 um of
*     er 3.7): 15 pF, 10 mohm
*   Resulting impedance (ngspice AC of this file alone, the board source a short; the deck is
*   $RUNS/channel/pdn/pdn.sp, not kept in the project): the ball path resonates with both dies'
*   decap at 240 MHz, where the transmitter die sees 5.1 ohm between VDD_TX and VSS_TX and its current
*   reaches the receiver's rails through 5.1 ohm; at 1 GHz it sees 0.44 ohm, at 10 GHz 0.2 ohm (the
*   decap's resistance).

.subckt pkg_pdn VIN VDD_TX VSS_TX VDD_RX VSS_RX GRET
* ball path and package power plane, shared by both dies
RBALL VIN pvdd_b 2.0e-2
LBALL pvdd_b pvdd 5.0e-10
CPLANE pvdd pvdd_c 1.5e-11
RPLANE pvdd_c 0 1.0e-2
* transmitter die: power bumps, ground bumps, on-die decap
RVDDT pvdd vddt_b 1.5e-2
LVDDT vddt_b VDD_TX 4.0e-11
RVSST VSS_TX vsst_b 7.5e-3
LVSST vsst_b 0 2.0e-11
CDIET VDD_TX diet_c 4.0e-10
RDIET diet_c VSS_TX 0.2
* receiver die: the same
RVDDR pvdd vddr_b 1.5e-2
LVDDR vddr_b VDD_RX 4.0e-11
RVSSR VSS_RX vssr_b 7.5e-3
LVSSR vssr_b 0 2.0e-11
CDIER VDD_RX dier_c 4.0e-10
RDIER dier_c VSS_RX 0.2
* the transmitter's ground return, sensed at the receiver: its own bump to the plane
RGRET GRET gret_b 3.0e-2
LGRET gret_b 0 8.0e-11
.ends pkg_pdn
