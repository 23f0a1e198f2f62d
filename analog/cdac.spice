* ------------------------------------------------------------------------------
* cdac.spice : split sub-binary MIM array with bottom-plate drivers
* ------------------------------------------------------------------------------

* A logic 1 on D or TERM pulls that bottom plate to VREFP. The unit is 1 fF, and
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
* Predrivers and bottom-plate drivers
* ------------------------------------------------------------------------------

* Predriver and driver both run from VREFP and VREFN, so every driver gate
* swings over the same 1.6 V whatever VDDD and the corner. The driver PMOS is
* lvt because a regular one has little overdrive from 1.6 V at ss and -40 C.
* Every driver PMOS is 1 um long, because at 0.35 um an off lvt PMOS leaks
* 0.35 uA/um at ff and 85 C and the array alone would draw about 4 uA in
* power-down. Times run from the kit inverter's input edge to 63 % of the
* plate swing with the top node held (driver runs), and small capacitors get
* long channels rather than C11 a wide one.
*
* Where plates move both ways at once, a floating node follows the balance of
* the driver currents in the first nanosecond, not the 63 % times. At the
* first reverse step C11 moves against 723 units, so its NMOS, PMOS and
* predriver are sized to match the early current per fF of the plates moving
* the other way, from -40 C to 85 C. C11 therefore falls faster than it rises
* with the top held (fall to rise 0.89 to 0.99 over the corners, driver bench).

XQP11  G11   D11   VREFP VREFP sky130_fd_pr__pfet_01v8       w=3.4   l=0.15  ad=0.986 as=0.986 pd=7.38 ps=7.38             $ predriver, fan-out 10 by gate area, kept small so the kit inverter turns it with the other bits
XQN11  G11   D11   VREFN VREFN sky130_fd_pr__nfet_01v8_lvt   w=1.7   l=0.15  ad=0.493 as=0.493 pd=3.98 ps=3.98             $ predriver, lvt so that G11 falls as early at ss and -40 C as the other gates rise
XMP11  B11   G11   VREFP VREFP sky130_fd_pr__pfet_01v8_lvt   w=7.8   l=1     ad=2.262 as=2.262 pd=16.18 ps=16.18           $ lvt, 1 um long for leakage, rises in 2.9 ns at slow_cold
XMN11  B11   G11   VREFN VREFN sky130_fd_pr__nfet_01v8       w=1.05  l=0.15  ad=0.3045 as=0.3045 pd=2.68 ps=2.68           $ falls in 2.6 ns at slow_cold, see above
XQP10  G10   D10   VREFP VREFP sky130_fd_pr__pfet_01v8       w=6.16  l=0.15  ad=1.786 as=1.786 pd=12.9 ps=12.9             $ predriver, fan-out 3 by gate area
XQN10  G10   D10   VREFN VREFN sky130_fd_pr__nfet_01v8       w=3.08  l=0.15  ad=0.8932 as=0.8932 pd=6.74 ps=6.74           $ predriver
XMP10  B10   G10   VREFP VREFP sky130_fd_pr__pfet_01v8_lvt   w=4.2   l=1     ad=1.218 as=1.218 pd=8.98 ps=8.98             $ lvt, 1 um long for leakage, rises in 3.2 ns at slow_cold
XMN10  B10   G10   VREFN VREFN sky130_fd_pr__nfet_01v8       w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58             $ falls in 3.3 ns at slow_cold
XQP9   G9    D9    VREFP VREFP sky130_fd_pr__pfet_01v8       w=4.72  l=0.15  ad=1.369 as=1.369 pd=10.02 ps=10.02           $ predriver, fan-out 2.5 by gate area
XQN9   G9    D9    VREFN VREFN sky130_fd_pr__nfet_01v8       w=2.36  l=0.15  ad=0.6844 as=0.6844 pd=5.3 ps=5.3             $ predriver
XMP9   B9    G9    VREFP VREFP sky130_fd_pr__pfet_01v8_lvt   w=2.45  l=1     ad=0.7105 as=0.7105 pd=5.48 ps=5.48           $ lvt, 1 um long for leakage, rises in 3.1 ns at slow_cold
XMN9   B9    G9    VREFN VREFN sky130_fd_pr__nfet_01v8       w=0.42  l=0.4   ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum width, falls in 3.2 ns at slow_cold
XQP8   G8    D8    VREFP VREFP sky130_fd_pr__pfet_01v8       w=2.71  l=0.15  ad=0.7859 as=0.7859 pd=6 ps=6                 $ predriver, fan-out 3 by gate area
XQN8   G8    D8    VREFN VREFN sky130_fd_pr__nfet_01v8       w=1.35  l=0.15  ad=0.3915 as=0.3915 pd=3.28 ps=3.28           $ predriver
XMP8   B8    G8    VREFP VREFP sky130_fd_pr__pfet_01v8_lvt   w=1.45  l=1     ad=0.4205 as=0.4205 pd=3.48 ps=3.48           $ lvt, 1 um long for leakage, rises in 3.0 ns at slow_cold
XMN8   B8    G8    VREFN VREFN sky130_fd_pr__nfet_01v8       w=0.42  l=0.95  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum width, falls in 3.2 ns at slow_cold
XQP7   G7    D7    VREFP VREFP sky130_fd_pr__pfet_01v8       w=1.29  l=0.15  ad=0.3741 as=0.3741 pd=3.16 ps=3.16           $ predriver, fan-out 5 by gate area
XQN7   G7    D7    VREFN VREFN sky130_fd_pr__nfet_01v8       w=0.65  l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88           $ predriver
XMP7   B7    G7    VREFP VREFP sky130_fd_pr__pfet_01v8_lvt   w=0.72  l=1     ad=0.2088 as=0.2088 pd=2.02 ps=2.02           $ lvt, 1 um long for leakage, rises in 3.5 ns at slow_cold
XMN7   B7    G7    VREFN VREFN sky130_fd_pr__nfet_01v8       w=0.42  l=1.6   ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum width, falls in 3.2 ns at slow_cold
XQP6   G6    D6    VREFP VREFP sky130_fd_pr__pfet_01v8       w=0.91  l=0.15  ad=0.2639 as=0.2639 pd=2.4 ps=2.4             $ predriver, fan-out 8 by gate area
XQN6   G6    D6    VREFN VREFN sky130_fd_pr__nfet_01v8       w=0.45  l=0.15  ad=0.1305 as=0.1305 pd=1.48 ps=1.48           $ predriver
XMP6   B6    G6    VREFP VREFP sky130_fd_pr__pfet_01v8_lvt   w=0.47  l=1     ad=0.1363 as=0.1363 pd=1.52 ps=1.52           $ lvt, 1 um long for leakage, rises in 3.5 ns at slow_cold
XMN6   B6    G6    VREFN VREFN sky130_fd_pr__nfet_01v8       w=0.42  l=2.6   ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum width, falls in 3.2 ns at slow_cold

XQP5   G5    D5    VREFP VREFP sky130_fd_pr__pfet_01v8       w=3.4   l=0.15  ad=0.986 as=0.986 pd=7.38 ps=7.38             $ as C11
XQN5   G5    D5    VREFN VREFN sky130_fd_pr__nfet_01v8_lvt   w=1.7   l=0.15  ad=0.493 as=0.493 pd=3.98 ps=3.98             $ as C11
XMP5   B5    G5    VREFP VREFP sky130_fd_pr__pfet_01v8_lvt   w=7.8   l=1     ad=2.262 as=2.262 pd=16.18 ps=16.18           $ as C11
XMN5   B5    G5    VREFN VREFN sky130_fd_pr__nfet_01v8       w=1.05  l=0.15  ad=0.3045 as=0.3045 pd=2.68 ps=2.68           $ as C11
XQP4   G4    D4    VREFP VREFP sky130_fd_pr__pfet_01v8       w=6.16  l=0.15  ad=1.786 as=1.786 pd=12.9 ps=12.9             $ as C10
XQN4   G4    D4    VREFN VREFN sky130_fd_pr__nfet_01v8       w=3.08  l=0.15  ad=0.8932 as=0.8932 pd=6.74 ps=6.74           $ as C10
XMP4   B4    G4    VREFP VREFP sky130_fd_pr__pfet_01v8_lvt   w=4.2   l=1     ad=1.218 as=1.218 pd=8.98 ps=8.98             $ as C10
XMN4   B4    G4    VREFN VREFN sky130_fd_pr__nfet_01v8       w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58             $ as C10
XQP3   G3    D3    VREFP VREFP sky130_fd_pr__pfet_01v8       w=4.72  l=0.15  ad=1.369 as=1.369 pd=10.02 ps=10.02           $ as C9
XQN3   G3    D3    VREFN VREFN sky130_fd_pr__nfet_01v8       w=2.36  l=0.15  ad=0.6844 as=0.6844 pd=5.3 ps=5.3             $ as C9
XMP3   B3    G3    VREFP VREFP sky130_fd_pr__pfet_01v8_lvt   w=2.45  l=1     ad=0.7105 as=0.7105 pd=5.48 ps=5.48           $ as C9
XMN3   B3    G3    VREFN VREFN sky130_fd_pr__nfet_01v8       w=0.42  l=0.4   ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ as C9
XQP2   G2    D2    VREFP VREFP sky130_fd_pr__pfet_01v8       w=2.71  l=0.15  ad=0.7859 as=0.7859 pd=6 ps=6                 $ as C8
XQN2   G2    D2    VREFN VREFN sky130_fd_pr__nfet_01v8       w=1.35  l=0.15  ad=0.3915 as=0.3915 pd=3.28 ps=3.28           $ as C8
XMP2   B2    G2    VREFP VREFP sky130_fd_pr__pfet_01v8_lvt   w=1.45  l=1     ad=0.4205 as=0.4205 pd=3.48 ps=3.48           $ as C8
XMN2   B2    G2    VREFN VREFN sky130_fd_pr__nfet_01v8       w=0.42  l=0.95  ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ as C8
XQP1   G1    D1    VREFP VREFP sky130_fd_pr__pfet_01v8       w=1.29  l=0.15  ad=0.3741 as=0.3741 pd=3.16 ps=3.16           $ as C7
XQN1   G1    D1    VREFN VREFN sky130_fd_pr__nfet_01v8       w=0.65  l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88           $ as C7
XMP1   B1    G1    VREFP VREFP sky130_fd_pr__pfet_01v8_lvt   w=0.72  l=1     ad=0.2088 as=0.2088 pd=2.02 ps=2.02           $ as C7
XMN1   B1    G1    VREFN VREFN sky130_fd_pr__nfet_01v8       w=0.42  l=1.6   ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ as C7
XQP0   G0    D0    VREFP VREFP sky130_fd_pr__pfet_01v8       w=0.91  l=0.15  ad=0.2639 as=0.2639 pd=2.4 ps=2.4             $ as C6
XQN0   G0    D0    VREFN VREFN sky130_fd_pr__nfet_01v8       w=0.45  l=0.15  ad=0.1305 as=0.1305 pd=1.48 ps=1.48           $ as C6
XMP0   B0    G0    VREFP VREFP sky130_fd_pr__pfet_01v8_lvt   w=0.47  l=1     ad=0.1363 as=0.1363 pd=1.52 ps=1.52           $ as C6
XMN0   B0    G0    VREFN VREFN sky130_fd_pr__nfet_01v8       w=0.42  l=2.6   ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ as C6

XQPT   GT    TERM  VREFP VREFP sky130_fd_pr__pfet_01v8       w=0.91  l=0.15  ad=0.2639 as=0.2639 pd=2.4 ps=2.4             $ as C6
XQNT   GT    TERM  VREFN VREFN sky130_fd_pr__nfet_01v8       w=0.45  l=0.15  ad=0.1305 as=0.1305 pd=1.48 ps=1.48           $ as C6
XMPT   BT    GT    VREFP VREFP sky130_fd_pr__pfet_01v8_lvt   w=0.47  l=1     ad=0.1363 as=0.1363 pd=1.52 ps=1.52           $ as C6
XMNT   BT    GT    VREFN VREFN sky130_fd_pr__nfet_01v8       w=0.42  l=2.6   ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ as C6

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
