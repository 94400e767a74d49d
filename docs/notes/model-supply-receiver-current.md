# The model's supply bounce of the lane was 0.43 of the transistors': the receivers' current was missing

**Seen (measured).** The lane bench at tt with the first supply model, `signoff sim signoff/jiroa.toml lane
--corner tt --out $RUNS/pdn_lane0_tt -j 1`: the transistors' bounce of the transmitter die's supply,
v(VDD_TX) - v(VSS_TX) peak-to-peak over 40..147.5 ns, 8.25 mV; the model's (its four transmitters'
supply current through PackageSupply, nothing else) 3.57 mV: 0.43, outside the 20 %. Its ground,
v(VSS_TX), 6.41 mV against the model's 1.55 mV.

**Found by measuring.** The lane's own ammeters (lane_supply.txt, lane_rails.txt, lane_energy.txt of
that run) fed through PackageSupply (the same class, the lane's currents instead of the model's):
- the transmitters' measured currents alone (VITX, VIAG, VICT): 4.03 mV; so the network and the
  transmitters' current were right, and 4 mV of the lane's bounce came from elsewhere;
- with the receiver die's currents added (VIRX, VICR, VIOB): 7.70 mV (0.93); the clock path's (VICR)
  alone adds little (4.31 mV), this bit's receiver (VIRX) and the aggressors' front ends (VIOB) the rest:
  the receivers' current reaches VDD_TX through the ball path and the plane that both dies share, at
  the 240 MHz resonance;
- of this bit's receiver, the front end: its current averaged over each 1 ns varies by 0.63 mA
  (standard deviation 0.20 mA; the deserialiser 0.45 / 0.11, the slicers 0.05 / 0.01); against its pad it
  is i = 1.00 mA - 3.0 mA/V v_pad (per-ns means, residual 0.02 mA): the line-side common-gate device
  carries less current as its source, the pad, rises. The receivers' supply current follows the data.
- the ground: with the lines' return currents taken at the transmitter as the near-end pad over 50 ohm,
  VSS_TX read 4.84 mV (the far end's current at the far end's time gave 2.95 mV): the return current
  leaves VSS_TX with the near end's sharper edges.

**Fix (in the model, not the figure).** benches/blocks/fe_step.cir's copy L (the pad at about -89 and
+116 mV, its front end on its own ammeter VIFL) gives the front end's slope: -3.16 mA/V and 1.03 mA at tt
(characterise.py supply_fe_fit; not the lane's figure, which it was not fitted on). SupplyBus's
rail_currents (model/src/supply_bus.hpp) draws fe_i0 + fe_g v_pad for every receiver from VDD_RX into
VSS_RX, and each line's current out of VSS_TX as the drive into 50 ohm behind Zs. The lane's window now
starts at 60 ns. The fixed bench, `signoff sim signoff/jiroa.toml lane --corner C --out
$RUNS/pdn_lane_C -j 1` (tt in $RUNS/pdn_lane_tt2, the same transistor lane as before: 8.25 mV):
the model 7.52 / 6.46 / 9.23 mV against the lane's 8.25 / 7.00 / 10.40 mV at tt / ss / ff, ratios 0.911 /
0.923 / 0.888; VSS_TX 5.34 / 4.34 / 8.16 against 6.41 / 5.42 / 7.54 mV (docs/datasheet.md, "The shared
package supply").

Still left out: the deserialiser's and the serialiser's data-dependent currents (0.11 and 0.06 mA
standard deviation of their 1 ns means at tt) and the clock path's, which the lane has and the model has not.
