# The LSB node is 1.49 pF, not 0.6 pF

## What failed
The LSB node of each array carries 1.49 pF (1437.6 fF of LSB capacitors and
C0A, 43.8 fF of CB, 8 fF of estimated wiring), about 2.5 times the 0.6 pF
that the start-up of VCM was first sized for (schematic estimate from the
capacitor values).

## Cause
The bridge scale and the top-node capacitance fix the LSB-node capacitance
together. A capacitor of the LSB section with weight 1.8^i units needs
1.8^i / s units of its own, where s is the scale through CB. At s = 1/34 the
section is 42.26 x 34 = 1437 units, about as large as the MSB section
(1403.5 units). Eta of at least 0.97 with 20 to 30 fF of neighbouring
parasitics and about 10 fF of top wiring needs about 1.3 pF of switched
capacitance, so the unit is at least 0.9 fF and the LSB node at least 1.3 pF.
The design uses a 1 fF unit, which keeps eta at 0.98 or above.

Even at the upper limit of the scale (+20 % of 1/34) the node only shrinks
to about 1.2 pF.

## Fix
None inside the array. Either the start-up string of VCM must charge about
3 pF for both LSB nodes to within 50 mV in 190 ns (a Thevenin resistance of
at most 23 kOhm if nothing else loads VCM), or the split must move, for
example bit 5 onto the top node, which nearly halves the LSB section
(760 units at s = 1/34). The second changes the architecture and needs its
review.

## Outcome
The string was taken down to 17 kOhm and RSTTOP now lets the top nodes go
when ENA rises; see the note on VCM and the real arrays. The split was not
moved.
