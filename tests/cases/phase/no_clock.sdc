# Loads without a clock
set_load 0.0156 [all_outputs]
