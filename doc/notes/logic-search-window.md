# Band search counted 129 reference cycles

The first search picked band 9 for word 20.0001 on a made-up set of tuning curves, where band
8 was nearer. The counts that the sequencer compared were 3 to 5 high in every band (642 in
band 8 at 1997 MHz, where 128 cycles give 639).

The count was sampled one state late. The window opened on the edge that released
count_clear and the sequencer left its counting state after 128 cycles, but it only sampled
q1, q0 and the extension on the next edge, in the sampling state. The window was 129 cycles,
which is 5 counts at 2 GHz and enough to flip a nearest-of-two compare.

The sample is now taken on the edge that ends the counting state. The rerun counted 639 in
band 8, 665 in band 4, 652 in band 6 and 645 in band 7 (VCO periods 500.8, 480.5, 490.4 and
495.5 ps, so 639.0, 665.9, 652.6 and 645.8 expected) and picked band 8. Both runs were the
cocotb cases lock_20 and lock_20.0001 on the made-up curves, before any measured curve was
used.
