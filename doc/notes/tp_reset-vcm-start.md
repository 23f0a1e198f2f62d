# VCM at the end of the first sampling

## 1. Failure

The first cut of tp_reset reached only 0.771 V at the end of the first sampling at slow_cold (benches/vcmstart.sp, `vcm_end_sample_v`, schematic), 29 mV inside the 0.75 V bound. The first reset also pulled VCM down to 0.45 V, because the bench left the top nodes floating at the precharge level.

## 2. Cause

Two effects stacked up. The LSB-node switches (0.5 µm low-threshold pairs, about 40 kΩ at slow_cold) delayed the LSB nodes behind VCM. The start-string switches were unequal (36 mV across the PMOS, 12 mV across the NMOS), so the string itself settled at 0.788 V instead of 0.8 V.

## 3. Fix

The LSB switches are 1 µm pairs, the string PMOS is 6 µm so that both switch drops are equal, and the string legs are 44 kΩ (22 kΩ at VCM). The bench now samples a 0.8 V common-mode input through two bootstraps, as in the channel. VCM is 0.788 V at slow_cold, 0.797 V at typical and 0.800 V at fast_hot, and the start-up charge is 4.61 pC at fast_hot against the 5 pC budget.
