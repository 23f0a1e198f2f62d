# Unequal wiring of TOPP and TOPN in the drawn reset block

## 1. Failure

The first drawn tp_reset extracted 1.167 fF of wiring on TOPP against 1.040 fF on TOPN (`signoff extract signoff/tp_reset.toml tp_reset`), although the two reset pairs and their port risers are one drawing and its mirror image. TOPP coupled 194 aF to RST_N and 99 aF to RSTTOP, TOPN only 79 aF and 37 aF. The LSB nodes were equal within 6 aF.

## 2. Cause

The gate tracks RSTTOP, RST_N, HOLDLSB and HOLD_N came in from the logic on the left and stopped at the last gate on the right, 0.2 µm short of the TOPN riser, so the TOPP riser crossed them and the TOPN riser did not. The VDDA tap also ended 0.3 µm past the TOPN riser, and the RST_N output of the logic ran 1.2 µm from the TOPP riser.

## 3. Fix

The four reset tracks, the VDDA tap and its well now reach as far right of the axis as left, and the logic columns moved 0.9 µm further from the TOPP riser. The extracted wiring is 1.120 fF on TOPP and 1.115 fF on TOPN, 1.526 fF and 1.527 fF on LSBP and LSBN. The rest of the difference is 43 aF more to RST_N and 35 aF more to RSTTOP on TOPP, near the logic. The two nets switch in opposite directions at the end of reset, so the differential kick on the 1.47 pF top nodes is about 10 µV.
