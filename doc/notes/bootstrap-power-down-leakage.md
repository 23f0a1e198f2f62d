# Bootstrap power-down leakage

## 1. Failure

With ENA low the first cut drew 169 nA from VDDA at fast_hot (benches/bootstrap.sp, `ioff_na`, schematic). The requirement is zero current with ENA low, and the channel's power-down budget is 0.5 µA for VDDA and VREFP together.

## 2. Cause

The boost capacitor was kept charged from VDDA in power-down, so XMTOP (2 µm, Vgs = 0) and the PGATE pull-downs sat with 1.98 V across them. The regular-threshold PMOS of the control inverters leaked a further 37 nA each with their outputs low. A split of the VDDA pin per device in a transient at fast_hot showed 55 nA in the header added as a first fix, and 37 nA in each of XMPON and XMPK.

## 3. Fix

The boost side is fed through the header XMHD, which opens with ENA low, so the boost capacitor is empty in power-down and is charged by the precharge clock. Every logic PMOS and the header are pfet_01v8_hvt, as in the kit cells. The bench now reads 0.36 nA at fast_hot, and the boost capacitor charges to 1.620 V in one clock at slow_cold (`vboost_v`).
