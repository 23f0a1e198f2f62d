# Comparator: tail split in the first layout

## 1. Failure

The first drawn comparator failed LVS (`signoff run signoff/comparator.toml`). Magic found 19 NMOS against 13 in the schematic, and the tail of the input pair split into three nets, one of them the tail device's drain.

## 2. Cause

In each row of the pair the tail strips lie on both sides of a unit's drain strip. The channel joined each tail strip of the lower row only to the strip above it in the upper row, and the end pairs only to their dummies, so the strips beside the drains were never joined to the centre strip that reaches the tail device.

## 3. Fix

A met1 track across the channel now joins all five tail columns. The rows were moved 0.6 um apart to make room for it between the drain crossing and the lower row.
