* ============================================================================
* delivered.ctl  sum of currents delivered by sources
* ============================================================================
* Include inside a .control block after a transient. Inputs: the list
* delivered_sources and the window delivered_from, delivered_to, which must
* span whole clock periods. Each source's current is averaged first, and only
* the averages that flow out of a source into the circuit are added, so that
* a leak from one source into another is not cancelled. Result:
* delivered_sum (A). Each source has its own measure, so that one that fails
* leaves no stale value behind and the sum cannot be formed.
set delivered_terms = 0
foreach delivered_name $delivered_sources
  meas tran delivered_$delivered_name avg i($delivered_name) from=$&delivered_from to=$&delivered_to
  set delivered_terms = "$delivered_terms - (delivered_$delivered_name lt 0)*delivered_$delivered_name"
end
let delivered_sum = $delivered_terms
