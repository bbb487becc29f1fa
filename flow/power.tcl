# Sequencer power at tt from a gate-level activity dump, run by tools/flow_bench.py.
# Inputs come from the environment: ERDO_LIB, ERDO_ODB, ERDO_SDC, ERDO_SPEF, ERDO_VCD, ERDO_SCOPE.

read_liberty $::env(ERDO_LIB)
read_db $::env(ERDO_ODB)
read_sdc $::env(ERDO_SDC)
read_spef $::env(ERDO_SPEF)
set_propagated_clock [all_clocks]

# The ripple clocks get their periods once timing is updated, and read_vcd
# compares each clock pin's toggles with them.
report_clock_properties

read_vcd -scope $::env(ERDO_SCOPE) $::env(ERDO_VCD)
report_activity_annotation -report_unannotated

report_power -digits 6
