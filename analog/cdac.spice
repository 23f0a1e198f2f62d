* ------------------------------------------------------------------------------
* cdac.spice : split sub-binary MIM array with bottom-plate drivers
* ------------------------------------------------------------------------------

* A logic 1 on D or TERM pulls that bottom plate to VREFN. The unit is 1 fF, and
* the LSB section repeats the MSB capacitors, so its scale through CB is 1/34.

.subckt cdac TOP LSB D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 TERM VREFP VREFN

* ------------------------------------------------------------------------------
* MSB section on TOP
* ------------------------------------------------------------------------------

XC11 TOP B11 sky130_fd_pr__cap_mim_m3_1 w=17.775 l=17.775   $ 642.6 fF, 1.8^11 units
XC10 TOP B10 sky130_fd_pr__cap_mim_m3_1 w=13.21  l=13.21    $ 357.0 fF, 1.8^10 units
XC9  TOP B9  sky130_fd_pr__cap_mim_m3_1 w=9.81   l=9.81     $ 198.4 fF, 1.8^9 units
XC8  TOP B8  sky130_fd_pr__cap_mim_m3_1 w=7.275  l=7.275    $ 110.3 fF, 1.8^8 units
XC7  TOP B7  sky130_fd_pr__cap_mim_m3_1 w=5.385  l=5.385    $ 61.3 fF, 1.8^7 units
XC6  TOP B6  sky130_fd_pr__cap_mim_m3_1 w=3.975  l=3.975    $ 34.0 fF, 1.8^6 units

* ------------------------------------------------------------------------------
* Bridge
* ------------------------------------------------------------------------------

* CB keeps its top plate on TOP, so its bottom-plate parasitic loads only LSB.
XCB  TOP LSB sky130_fd_pr__cap_mim_m3_1 w=4.53   l=4.53     $ 43.8 fF, (LSB caps + wiring) / 33.01

* ------------------------------------------------------------------------------
* LSB section and termination on LSB
* ------------------------------------------------------------------------------

XC5  LSB B5  sky130_fd_pr__cap_mim_m3_1 w=17.775 l=17.775   $ 1.8^5 units through CB, as C11
XC4  LSB B4  sky130_fd_pr__cap_mim_m3_1 w=13.21  l=13.21    $ 1.8^4 units through CB, as C10
XC3  LSB B3  sky130_fd_pr__cap_mim_m3_1 w=9.81   l=9.81     $ 1.8^3 units through CB, as C9
XC2  LSB B2  sky130_fd_pr__cap_mim_m3_1 w=7.275  l=7.275    $ 1.8^2 units through CB, as C8
XC1  LSB B1  sky130_fd_pr__cap_mim_m3_1 w=5.385  l=5.385    $ 1.8 units through CB, as C7
XC0  LSB B0  sky130_fd_pr__cap_mim_m3_1 w=3.975  l=3.975    $ 1 unit through CB, as C6
XC0A LSB BT  sky130_fd_pr__cap_mim_m3_1 w=3.975  l=3.975    $ termination, 1 unit through CB

* ------------------------------------------------------------------------------
* Bottom-plate drivers
* ------------------------------------------------------------------------------

* Every capacitor rises and falls in about the same time as every other, so
* that a code change moving plates both ways drags no floating node beyond
* its final value. The times given run from the input edge to 63 % of the
* plate swing, with the capacitor and its wiring to ground and a kit buf_2 at
* the input. At equal L the PMOS is 3.4 to 3.75 times as wide as the NMOS,
* between the saturated and triode current ratios, and a small capacitor gets
* a long channel rather than C11 a wide one.

XMP11  B11  D11   VREFP VREFP sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                    $ rises in 3.1 ns at slow_cold
XMN11  B11  D11   VREFN VREFN sky130_fd_pr__nfet_01v8 w=0.8  l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                  $ falls in 3.1 ns at slow_cold
XMP10  B10  D10   VREFP VREFP sky130_fd_pr__pfet_01v8 w=1.7  l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98                  $ rises in 3.1 ns at slow_cold
XMN10  B10  D10   VREFN VREFN sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                  $ falls in 3.1 ns at slow_cold
XMP9   B9   D9    VREFP VREFP sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ rises in 3.1 ns at slow_cold
XMN9   B9   D9    VREFN VREFN sky130_fd_pr__nfet_01v8 w=0.42 l=0.4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ falls in 3.1 ns at slow_cold
XMP8   B8   D8    VREFP VREFP sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                  $ rises in 3.2 ns at slow_cold
XMN8   B8   D8    VREFN VREFN sky130_fd_pr__nfet_01v8 w=0.42 l=0.95 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ falls in 3.0 ns at slow_cold
XMP7   B7   D7    VREFP VREFP sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ rises in 3.1 ns at slow_cold
XMN7   B7   D7    VREFN VREFN sky130_fd_pr__nfet_01v8 w=0.42 l=1.6  ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ falls in 3.0 ns at slow_cold
XMP6   B6   D6    VREFP VREFP sky130_fd_pr__pfet_01v8 w=0.42 l=0.29 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ rises in 3.1 ns at slow_cold
XMN6   B6   D6    VREFN VREFN sky130_fd_pr__nfet_01v8 w=0.42 l=2.6  ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ falls in 3.0 ns at slow_cold

XMP5   B5   D5    VREFP VREFP sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                    $ as C11
XMN5   B5   D5    VREFN VREFN sky130_fd_pr__nfet_01v8 w=0.8  l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18                  $ as C11
XMP4   B4   D4    VREFP VREFP sky130_fd_pr__pfet_01v8 w=1.7  l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98                  $ as C10
XMN4   B4   D4    VREFN VREFN sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                  $ as C10
XMP3   B3   D3    VREFP VREFP sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ as C9
XMN3   B3   D3    VREFN VREFN sky130_fd_pr__nfet_01v8 w=0.42 l=0.4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ as C9
XMP2   B2   D2    VREFP VREFP sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78                  $ as C8
XMN2   B2   D2    VREFN VREFN sky130_fd_pr__nfet_01v8 w=0.42 l=0.95 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ as C8
XMP1   B1   D1    VREFP VREFP sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ as C7
XMN1   B1   D1    VREFN VREFN sky130_fd_pr__nfet_01v8 w=0.42 l=1.6  ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ as C7
XMP0   B0   D0    VREFP VREFP sky130_fd_pr__pfet_01v8 w=0.42 l=0.29 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ as C6
XMN0   B0   D0    VREFN VREFN sky130_fd_pr__nfet_01v8 w=0.42 l=2.6  ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ as C6
XMPT   BT   TERM  VREFP VREFP sky130_fd_pr__pfet_01v8 w=0.42 l=0.29 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ as C6
XMNT   BT   TERM  VREFN VREFN sky130_fd_pr__nfet_01v8 w=0.42 l=2.6  ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ as C6

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

CWTOP TOP 0 10f    $ top-plate wiring, estimated
CWLSB LSB 0 8f     $ LSB-node wiring and CB bottom plate, estimated

* Bottom plates: met3 plate to substrate (about 2 % of the MIM) and driver wiring, estimated
CW11 B11 0 15f
CW10 B10 0 9f
CW9  B9  0 6f
CW8  B8  0 4f
CW7  B7  0 3f
CW6  B6  0 3f
CW5  B5  0 15f
CW4  B4  0 9f
CW3  B3  0 6f
CW2  B2  0 4f
CW1  B1  0 3f
CW0  B0  0 3f
CWT  BT  0 3f

.ends cdac
