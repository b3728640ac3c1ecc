# clk125 and clk250 trees

## What was seen

The flow builds each clock's tree alone. After clock tree synthesis of the byte's logic, the
mean arrival at the registers was 1.594 ns for clk125 and 1.209 ns for clk250 at the slow corner
(0.809 and 0.601 ns at fast), so the two clocks that come from one source were 0.385 ns apart.
The post-CTS repair then inserted 714 hold buffers, most on clk250 to clk125 paths.

A first balancing script put each delay cell beside the clk250_i port. One delay gate
(sg13g2_dlygate4sd1_1, about 0.19 ns alone) moved clk250 by 0.63 ns, because it drove the long
wire to the tree's root. The script then delayed clk125 too and ended with both trees 0.77 ns
later than before (2.361 and 2.322 ns at slow).

OpenROAD's insert_buffer crashed (signal 11 in makeNewInstName) when it was given no
-buffer_name.

These figures come from the flow's placed and clock-tree layout of commit 7b52cc8 (run1 and a
rerun of its clock-tree step).

## Fix

The post-CTS script (`flow/post_cts.tcl`) places each delay cell beside the root buffer, names
it, and adds delay gates while the trees differ by more than 0.14 ns and buf_2 cells while they
differ by more than 0.05 ns, at most ten. On the same layout it added one delay gate and one
buf_2: clk125 1.594 ns and clk250 1.584 ns at slow, 0.809 and 0.745 ns at fast. With the port
budgets read from the trees' mean arrival, the post-CTS repair inserted 90 hold buffers.
