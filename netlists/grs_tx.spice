* grs_tx: one bit's GRS transmitter (hand-written SPICE level over the leaves of cells/ and ser8to2).
*
*   D[7:0] (250 MHz) -> ser8to2 -> E (1 Gb/s, driven while CK is high) -> grs_predrv A -> grs_pump A -+
*                                  O (1 Gb/s, driven while CK is low)  -> grs_predrv B -> grs_pump B -+-> LINE
*
* The charge-pump transmitter of Turner et al., "Ground-Referenced Signaling for Intra-Chip and
* Short-Reach Chip-to-Chip Interconnects", Section VI.A: two pumps on one line, each pre-charges its
* storage capacitor on one clock phase and drives the line on the other, so the line carries E in the
* CK-high half and O in the CK-low half (2:1 output multiplexing by the pumps themselves).
* Pump A: D = E, CK = CK, CKB = CKB (drives while CK is high, pre-charges while CK is low).
* Pump B: D = O, CK = CKB, CKB = CK (drives while CK is low, pre-charges while CK is high).
* Each pump's drive starts about 3 gate delays after its clock edge (it waits for its own pre-charge
* to end) and ends about 2 gate delays after the opposite edge, so the line is driven by one pump or
* the other except for a short gap at each bit boundary (cells/grs_predrv.md gives the figures).
*
* ser8to2 launches E after CK falls and holds it through the next CK-high window, and O after CK rises
* through the next CK-low window; the predriver reads its D one inverter after the clock, so the
* margin of D against the end of the drive is the serialiser's clock-to-output delay plus that inverter.
*
* LINE: no back-termination at the transmitter (each pump is a source behind 1/(f Cs) plus its
* switches, some 800 ohm against the line's 50; the receiver's res_high_po termination to ground
* terminates the line). Each pump carries Cw_LINE = 10 fF, its
* estimated 50 um of wire to the pad; the pad and ESD (200 fF) belong to the package model. The wire's
* resistance (a wide top-metal strap, under 1 ohm) is negligible against the 50 ohm line and the
* pump's output resistance, so none is added here.
*
* Clock loads: each clock phase reaches one predriver's CK pins (the two drive NAND3 gates) and the
* other's CKB pin (the pre-charge NAND3: a 14 um pfet and a 9 um lvt nfet), some 40 fF per phase from
* the predrivers (estimated from the gate widths; the previous, larger predriver measured 56 fF), plus
* ser8to2's own load. No clock buffer is added: the phases come from the clock source through its
* output resistance (50 ohm in the benches), which drives 60..80 fF with a few ps of RC.
*
* IDLE (the logic's tx_idle, a static level): high holds both drives of both pumps off (each
* predriver's drive NAND3s get IDLE inverted as a third input, cells/grs_predrv.md), so no switch
* meets LINE and the line rests at ground through the receiver's termination while the slicers are
* calibrated. The clocks keep running and each pump's pre-charge goes on every period (its interlock
* sees both drive gates low), so the storage capacitors stay charged, and the first drive after IDLE
* falls carries a full charge. Each predriver's idle load (a replica of its pump's CS, charged and
* emptied into VSS on the pump's phases while IDLE is high, cells/grs_predrv.md) draws about the
* pump's charge per period, so the driver's supply current does not step when IDLE falls
* (benches/blocks/tx_idle.cir). Low in mission. ser8to2 runs on in both states.
*
* grs_tx_drv is the driver part alone (two predrivers and two pumps); grs_tx uses it, and the
* driver-current bench feeds it from its own supply to measure the driver current apart from ser8to2.
.subckt grs_tx_drv E O CK CKB IDLE LINE VDD VSS
XPA E CK CKB IDLE PREA PREBA DPOSA DNEGA VDD VSS grs_predrv
XUA PREA PREBA DPOSA DNEGA LINE VDD VSS grs_pump
XPB O CKB CK IDLE PREB PREBB DPOSB DNEGB VDD VSS grs_predrv
XUB PREB PREBB DPOSB DNEGB LINE VDD VSS grs_pump
.ends grs_tx_drv

.subckt grs_tx D0 D1 D2 D3 D4 D5 D6 D7 CK CKB RSTN IDLE LINE CK250 VDD VSS
XSER D0 D1 D2 D3 D4 D5 D6 D7 CK CKB RSTN E O CK250 VDD VSS ser8to2
XDRV E O CK CKB IDLE LINE VDD VSS grs_tx_drv
.ends grs_tx
