# Bootstrap on-resistance at fast_hot_low

## 1. Failure

The ron row of the bootstrap configuration ran at slow_cold alone, where the boosted gate drive was taken to be lowest. At the fourth locked corner, fast_hot_low (ff, 1.62 V, 85 C), the extracted switch gives 304.3 Ω against 292.0 Ω at slow_cold (benches/bootstrap.sp, `ron_max_ohm`), so the row did not see the worst locked corner. Both are within the 350 Ω limit.

## 2. Cause

The boost capacitor charges to VDDA at every corner, so at 1.62 V the gate drive is about the same hot or cold, and the lower threshold of the fast corner does not make up for the mobility lost at 85 C. The locked corner also takes the MIM capacitance low. The crossed run at ff, 1.62 V and 85 C with typical passives gave 287.4 Ω, so the smaller boost capacitor accounts for part of the rise. The ss crossing at 85 C and 1.62 V is worse still (425.5 Ω), as recorded among the crossed corners.

## 3. Fix

The bootstrap configuration copies fast_hot_low and runs its ron row at slow_cold and fast_hot_low. The comparator configuration does not copy it. The comparator holds no floating node, and its extracted resolve time is 0.98 ns at fast_hot_low against 2.87 ns at slow_cold (benches/comparator.sp).
