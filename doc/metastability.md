# Dewsar comparator at the edge of a decision

## 1. Run

`benches/metastable.sp` strobes the comparator eight times at slow_cold, with its inputs through 1 kOhm on the top-node stand-ins and its outputs on the kit buf_2 that feed the controller. A 10 mV input sets the held state before each tiny input, and each tiny input is read at its capture edge, 28.1 ns after the strobe, the shortest half clock at 45 % duty. The bench also gives the lowest value of the higher of the two buffer outputs over the whole run, which stays near VDDA only if OUTP and OUTN are never both low. `make review` runs it. It is a record and not a row.

## 2. Results

The table below gives the buffer outputs at each capture edge (`signoff sim signoff/dewsar.toml metastable --corner slow_cold`, schematic on commit dd35cc5, extracted comparator on commit d1184d3).

| Strobe | Held before | Input  | Schematic, OUTP / OUTN | Extracted, OUTP / OUTN |
|--------|-------------|--------|------------------------|------------------------|
| 2      | high        | 0      | 1.62 / 0 V             | 1.62 / 0 V             |
| 4      | low         | 0      | 0 / 1.62 V             | 1.62 / 0 V             |
| 6      | low         | +1 uV  | 1.62 / 0 V             | 1.62 / 0 V             |
| 8      | high        | -1 uV  | 0 / 1.62 V             | 1.62 / 0 V             |

The higher output never fell below 1.585 V on the schematic and 1.6145 V extracted, so OUTP and OUTN were never both low, and every capture read a full logic level. On the schematic, whose trip point is within 3 uV of zero, a zero input resolved towards the held state and 1 uV resolved correctly within the half clock. The extracted comparator's trip point is at -0.31 mV, so all four inputs lie 0.31 mV above it and decide high. A strobe at its own trip point was not run.
