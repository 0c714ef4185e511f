# CMOS tree to logic: the 72 lines change after the rising ck250 at the logic's clock
# pin; the tree bench holds its measured delays inside this window at every corner
# (rows tree_delay_min and tree_delay_max of the sign-off configuration).
set_input_delay -clock ck250 -min 0.080 [get_ports {lines[*]}]
set_input_delay -clock ck250 -max 0.400 [get_ports {lines[*]}]
