# The clock nets are left without a tree. At 32.768 kHz the tree's buffers
# would draw more than the counter itself, and every clock net here is short.
set_cts_config -skip_nets {clk wake_clk count0 count1 count2}
