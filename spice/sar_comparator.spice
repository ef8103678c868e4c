* Comparator, preamplifier and StrongARM latch

.include sar_preamp.spice
.include sar_latch.spice

.subckt sar_comparator inp inn clk out nbias vdda vssa
xpreamp inp inn prep pren nbias vdda vssa sar_preamp
xlatch prep pren clk out vdda vssa sar_latch
.ends sar_comparator
