# LOAD
read_liberty $::env(LOGIC_LIBERTY)
read_db $::env(LOGIC_ODB)
read_sdc $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(LOGIC_SPEF)

# ACTIVITY
# 0.2 transitions a clock on every net but the clock, which toggles twice a period. A counter toggles about
# 2 of its bits each clock that it counts (the least bit every clock), 0.2 a bit of the 10-bit row counter and
# 0.17 of a 12-bit column total, and its next-count logic as much; at full scale the columns count about 470
# of the 550 counts of a row, and the row counter all 550. The comparator inputs toggle about twice a row, the
# code registers once a row and the static pins never, so the figure is an upper one: with no activity the
# clock's part is left, about 60 % of it at tt.
# A global activity stands in for OpenSTA's propagation from the inputs, which gives the registers of the
# counters anything from no toggle to one every clock.
set_power_activity -global -activity 0.2 -duty 0.5

# POWER
report_power -digits 6
