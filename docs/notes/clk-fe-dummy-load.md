# Clock front end: two clocked dummy slicers made it 10..14 ps slower than a data front end

**Seen (measured, schematic with the extracted front end).** Pad to front-end output, rising / falling
edges (ps), the clock's from benches/blocks/clock_path.cir (grs_rx_clk in place), the data's from
benches/blocks/data_fe.cir (a data front end with its two clocked slicers):

| grs_rx_clk's front end drives | tt | ss | ff | runs |
|---|---|---|---|---|
| clk_amp alone (before) | about 29 against data 51..55 | | | the earlier characterisation (cells/dly_cell.md's previous version) |
| clk_amp and two sa_slicer clocked by the trunks CK, CKB | 76.2 / 69.8 | 79.7 / 84.3 | 70.2 / 58.8 | $RUNS/clock/lane_tt, blocks_ss, blocks_ff (char_clock_path) |
| clk_amp and two sa_slicer clocked by clk_amp's CKA, CKAB | 77.6 / 70.1 | | | $RUNS/clock/fe/fe_cka_tt |
| clk_amp and two sa_slicer with CLK at VSS (precharged) | 60.0 / 56.8 | 65.6 / 71.5 | 53.6 / 47.8 | $RUNS/clock/fe/fe_none_{tt,ss,ff} |
| a data front end and its two clocked slicers | 62.3 / 57.8 | 69.4 / 72.6 | 56.0 / 48.1 | char_data_fe of the same runs |

($RUNS/clock/fe: clock_path.cir cut at 9 ns with the same three-cycle measurement, the same cells and
netlists but grs_rx_clk's two dummy lines; not committed.)

**Cause (measured in part).** The clock's front end drives clk_amp's input as well (about 10 fF), so
two slicers' inputs on top of it are more than a data front end's load; an evaluating slicer's inputs
load more than a precharged one's, and clocking the dummies earlier in the period (CKA instead of CK)
changed nothing (1.4 ps), so the excess is the load, not the kickback's timing (supposed from these
figures; the slicers' input capacitance in each state was not measured on its own).

**Fix.** The dummies precharged (CLK at VSS): the clock front end is then within -3.8 ps of a data one
(tt -2.3, ss -3.8, ff -2.4 ps, the larger of the two edges), the dummies draw no supply current and
load no trunk. The blocks bench prints clk_data_fe_delay_diff_ps at every corner.
