Model supply current low
========================

The first cut of the real-number model (commit b7055cc) matched the mean regulated Vout of the
transistors within 3.1 mV at every corner, but it drew too little from vdd. At the typical corner
the model bench printed ``model_efficiency_pct`` 39.1 against ``extracted_efficiency_pct`` 34.3,
and 29.2 against 26.2 at fast. Its ripple was 27.7 mV against 25.6 at typ and 46.0 against 38.2
at fast. The supply energy of ``make energy`` rests on the same terms, so the gap had to close
before the saving could be quoted.

Cause
-----

The charge per clock period was compared with the transistors' regulation run at typ, period by
period, and a diagnostic copy of the regulation deck gave each block its own vdd source. The charge
of each pump edge agreed within 2 %, but each period without an edge drew about 220 fC from vdd
against 37 fC in the model. Two terms were missing:

- Between edges the pump draws 36 nA from vdd. Vout falls by about 8 mV/us under its load, and
  the stage-2 flying capacitors, whose top plates follow Vout through the closed output switches
  while their bottom plates are held at vdd, deliver charge to Vout and take the same charge from
  vdd. The pump fit held Vout steady, so it saw no such current.
- The falling clock edge at which dec first rises costs about 150 fC from vdd (130 fC in the
  controller's next-state logic and 20 fC in the comparator's down-shifter), while the clock gate
  is still closed. The controller fit took the charge of an open period with dec low throughout.

Fix
---

The pump fit deck lets Vout fall at 10 mV/us for its last 3 us, and the fit takes the pump's
share of the output capacitance and its supply charge for each volt of fall from that window
(``fit_c_pump_pf`` and ``fit_c_pump_vdd_pf``, 5.1 and 5.0 pF at typ). The comparator fit takes
the charge of the period in which dec first rises, less the closed-gate currents
(``fit_q_dec_fc``, 148 fC at typ). The model integrates Vout on the reservoir and the pump's
share together and draws the two new charges. The changed lines are in commit 8a17328
(``model/fit_pump.sp``, ``model/model_bench.tcl``, ``model/rb_model.sv``).

With the new terms the model run against the same transistor waves at typ gave a mean supply
current of 1,155 nA against 1,181 nA over 21 to 34 us, ``model_efficiency_pct`` 36.9 against 34.3,
ripple 23.0 mV against 25.6 and a mean Vout 1.0 mV above the transistors'. The model's window now
starts at the same pump edge as the transistors' (20.5 us), where it started 6 us earlier before.
