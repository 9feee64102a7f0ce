# ---------------------------------------------------------------------------
# long_loads.toml    the dc bench of a design change on its own cell
# ---------------------------------------------------------------------------
# hand-written: the cell and the dc bench of signoff/ldo.toml for one design
# change measured against the project's row vout_error_mc_ff, with
#   signoff sim tests/cases/mc_ff/long_loads.toml dc [--schematic] --corner ff \
#       --samples 40 --at vdd=1.2,1.5
# The layout comes from python3 -m namsa.layout.ldo DESIGN build/attempts/long_loads/ldo.gds.
include = "signoff/ldo.limits.toml"

[[cell]]
name       = "ldo"
layout     = "build/attempts/long_loads/ldo.gds"
schematic  = "tests/cases/mc_ff/long_loads.spice"
ports      = "vdd vss vref ibias fb vout"
parasitics = "rc"

[spice]
options = "klu reltol=1e-4"

[[bench]]
name = "dc"
deck = "benches/dc.sp"
