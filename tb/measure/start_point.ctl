* ============================================================================
* start_point.ctl  transient start checked against a known DC node
* ============================================================================
* Include inside a .control block after a transient whose operating point was
* computed with a transient fallback of 1 ps (optran 1 1 1 1e-12 1e-12 0), so
* that a failed operating point leaves every slow node far from its DC value.
* Inputs: start_sig, a node whose DC value is known, start_target and
* start_tol (V). Result: start_ok, 1 when the first point of start_sig lies
* within start_tol of start_target. Otherwise an error is printed, because the
* transient then started from a point that is not a DC solution.
let start_error = abs(start_sig[0] - start_target)
let start_ok = start_error le start_tol
if start_ok = 0
  echo Error: transient start $&start_error V from its DC value so the operating point did not converge
end
