# ==============================================================================
# power_up_p125.toml    conditions of the stored power_up run
# ==============================================================================
# power_up_p125.txt is the log of benches/study/power_up.sp with mismatch seed 1
# at tt, 125 C and 1.98 V on the netlist bias_op_tt.spice. power_up_garbled.txt
# is the same log with two record lines run together.

seed            = 1
temp            = 125.0
vdd             = 1.98
branch_fingers  = 4
