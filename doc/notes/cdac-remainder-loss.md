# Remainder step lost to vcmt at the end of sampling

The logic changes the step-1 remainder codes on the clock edge that ends sampling, and the first remainder drivers had no enable, so the bit-8 remainder caps started to move about 0.6 ns before smp_top had opened the outer top plates. The part of the step that reached the plate while the top switch still conducted went to vcmt, and both outer thresholds sat inward for the whole conversion (C6 of the design review). The cdac bench did not show it, because its step-1 codes changed together with drv_en, after smp_top.

The bench now ends sampling with the timing the sampler makes at tt, the code on the clock edge and smp_top falling 0.4 ns later, and prints the shortfall as rem_loss_h. With the old drivers it was 20.5 h at tt, 2.5 h at slow_cold and 64.6 h at fast_hot (copy_error_lsb 10.3, 1.2 and 32). The remainder drivers now pass their code only while en is high and hold their idle level until then, which gives 0.010, 0.028 and 0.022 h.
