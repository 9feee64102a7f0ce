# hand-written candidate set for the design loop's ranking
# ---------------------------------------------------------------------------
# candidates.yaml    ranked candidates against specs/ldo.yaml
# ---------------------------------------------------------------------------
# Each candidate gives the rows that differ from `base`, as worst figures in
# SI units (V, A, deg, Hz, dB), and its supply current beyond the load in A.
# A figure of null is a row with no regulated state.  Each pair names the
# candidate that the ranking keeps and the one it drops, and the test ranks
# them in both orders.  The limits and the search targets are those of
# specs/ldo.yaml: error 10 mV (searched at 8 mV), load regulation 5 mV,
# phase margin 55 deg (searched at 61 deg), unity-gain frequency 1 MHz
# (searched at 1.32 MHz), PSRR 40 dB as a stretch row.  specs/ldo.yaml
# records error and load regulation out of reach, so they rank after the
# other binding rows.

base:
  amp_range:       0.05
  amp_current:     12.0e-6
  vout_error:      5.0e-3
  load_regulation: 3.0e-3
  dropout:         0.19
  vout_error_mc:   8.0e-3
  phase_margin:    62.0
  loop_ugf:        1.4e+6
  psrr_1k:         45.0

candidates:
  # one deep miss, a loop that rings
  ringing:          {current: 10.0e-6, rows: {phase_margin: 30.0}}
  # two small misses, error 4 % and load regulation 6 % past their limits
  two_small:        {current: 14.0e-6, rows: {vout_error: 10.4e-3, load_regulation: 5.3e-3}}
  # error within one 2 mV step past the 8 mV target, at two currents
  error_near_high:  {current: 12.0e-6, rows: {vout_error: 8.5e-3}}
  error_near_low:   {current: 11.0e-6, rows: {vout_error: 9.9e-3}}
  # error two steps past the target, at the least current of the set
  error_far:        {current: 5.0e-6, rows: {vout_error: 10.5e-3}}
  # every row met, at the greatest current of the set
  all_met:          {current: 19.0e-6, rows: {}}
  # phase margin with no regulated state, and a deep but finite miss
  margin_none:      {current: 3.0e-6, rows: {phase_margin: null}}
  margin_deep:      {current: 18.0e-6, rows: {phase_margin: 20.0}}
  # equal binding rows, the stretch row met or not
  stretch_met:      {current: 13.0e-6, rows: {loop_ugf: 0.9e+6}}
  stretch_missed:   {current: 12.0e-6, rows: {loop_ugf: 0.9e+6, psrr_1k: 30.0}}

pairs:
  - {kept: two_small,       dropped: ringing,         reason: "one deep miss loses to two small ones"}
  - {kept: error_near_low,  dropped: error_near_high, reason: "misses within one bound tie, less current wins"}
  - {kept: error_near_low,  dropped: error_far,       reason: "one step of shortfall less beats less current"}
  - {kept: all_met,         dropped: error_near_low,  reason: "a design that meets every row beats any miss"}
  - {kept: margin_deep,     dropped: margin_none,     reason: "a finite figure beats no regulated state"}
  - {kept: stretch_met,     dropped: stretch_missed,  reason: "stretch rows before current"}
