# The configuration for the tests of tools/table.py: includes the limits and adds a
# row of the project's own.
include = "tests/cases/table_limits.toml"

[[spec]]
name = "own_soa"
figure = "startup.soa_vgs_max_v"
max = 3.3
unit = "V"
