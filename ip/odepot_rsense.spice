* ------------------------------------------------------------------------------
* odepot_rsense: counter-electrode sense resistor, 20 kOhm of rppd
* ------------------------------------------------------------------------------
* Four equal segments, so that a later range switch (+-100 uA) can tap the string; each segment is
* 5 kOhm: rppd 260 Ohm/sq typ, w = 1 um (matching and 1/f well below the DDA's), l = 19 um.
.subckt odepot_rsense A B VSS
* segment: w 1u, l 19u -> 19 sq * 260 = 4.94k plus contact heads, about 5 kOhm
XR1 A  n1 VSS rppd w=1u l=19u b=0 m=1
XR2 n1 n2 VSS rppd w=1u l=19u b=0 m=1
XR3 n2 n3 VSS rppd w=1u l=19u b=0 m=1
XR4 n3 B  VSS rppd w=1u l=19u b=0 m=1
.ends odepot_rsense
