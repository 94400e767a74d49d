# tx: the pre-charge window was too short to charge CS

**Seen.** In the first design benches ($RUNS/tx, two predrivers and two pumps, tt) CTOP and CBOT
rose and fell together and the capacitor held only 0.1..0.2 V: the line carried spikes of 75 mV instead
of ±100 mV levels. Later versions charged CS, but at the slow corner CTOP fell to 0.35..0.68 V at the end
of a drive (CS started each drive at about 1.2 V), so M3/M4 left saturation and the per-UI supply current
varied by 6..9 %.

**Cause.** Each pump gets one half period for its drive, its pre-charge and the two non-overlap gaps.
The first predrivers had four to six gate stages in each interlock path, NOR3 gates whose series pfets
drove the pre-charge switches' gates (PRE reached only 0.9 V before CK rose again), and, in one version,
PRE and PREB on separate paths so that M0 turned off before M5 turned on. Every gate delay in the chain
"drive off → pre-charge on" and "pre-charge off → drive on" comes out of the pre-charge window, which
was 130..200 ps at tt. Also, PREB's NAND3 had CKB at the top of its nfet stack: when CKB rose during a
drive, the stack's discharged inner nodes shared charge with PREB and pulled it to 1.5 V (M5 nearly on).

**Fix.** The interlock now has the fewest stages that still wait on the final nodes: pre-charge ends on
CKB in one gate (PREB) plus the PRE inverter; the drive starts in the NOR2 that reads PRE; the drive ends
two gate delays after CK falls (CK straight into the NAND2); pre-charge starts through the sense
inverter and the PREB stack. The heavy gates are fingered, the critical pull-downs are nfet_01v8_lvt, the
stack has DNS/DPS on top and CKB at the bottom, and M5/M0 are 80/40 µm. The window (both switches on) is
now 225 / 292 / 334 ps at ss / tt / ff and CS starts each drive at 1.54 / 1.70 / 1.79 V (cells/grs_predrv.md).
