* forms fixture: the chip's operating point from fixed sources, and each
* form's drive into a known capacitance behind a known resistance, the ESD
* forms' beside 10 kohm that must not enter. The values differ from row to
* row, so a swapped row shows.
.param c1=240f c2=300f c3=260f c4=245f c5=250f c6=243f c7=327f c8=265f
.param r1=0.5  r2=0.4  r3=22   r4=1.9  r5=0.6  r6=2.7  r7=2.4  r8=5.5
.param ce1=57f ce2=85f ce3=73f

.subckt fcore ref
Vx x ref 0.52
.ends fcore
.subckt fchip ref
Vg g1 ref 0.6
Vs s1 ref 0.02
Xcore ref fcore
.ends fchip
Xchip 0 fchip

Vx  x  0 dc 0
Vs  s1 0 dc 0
Vg1 g1 0 dc 0 ac 1
R1  g1 n1 {r1}
C1  n1 0  {c1}
Vg2 g2 0 dc 0 ac 1
R2  g2 n2 {r2}
C2  n2 0  {c2}
Vg3 g3 0 dc 0 ac 1
R3  g3 n3 {r3}
C3  n3 0  {c3}
Vg4 g4 0 dc 0 ac 1
R4  g4 n4 {r4}
C4  n4 0  {c4}
Vg5 g5 0 dc 0 ac 1
R5  g5 n5 {r5}
C5  n5 0  {c5}
Vg6 g6 0 dc 0 ac 1
R6  g6 n6 {r6}
C6  n6 0  {c6}
Vg7 g7 0 dc 0 ac 1
R7  g7 n7 {r7}
C7  n7 0  {c7}
Vg8 g8 0 dc 0 ac 1
R8  g8 n8 {r8}
C8  n8 0  {c8}
Ve1 e1 0 dc 0 ac 1
Ce1 e1 0 {ce1}
Re1 e1 0 10k
Ve2 e2 0 dc 0 ac 1
Ce2 e2 0 {ce2}
Re2 e2 0 10k
Ve3 e3 0 dc 0 ac 1
Ce3 e3 0 {ce3}
Re3 e3 0 10k
