* block modes of the control logic and the core lines for one static phase 2, shared by the array benches
* set vpointer (0 to 11) and vbit (0 or 1) with alter, then solve again
* the pointer and the bit value are node voltages, so a step needs only an alter and a new operating point
.func position(column, pointer) {column - pointer - 12*floor((column - pointer)/12)}
Vpointer pointer 0 0
Vbit bit 0 1
BDA0 d0 0 V={vdd}*(v(bit) > 0.5 ? (position(0, v(pointer)) > 0.5 && position(0, v(pointer)) < 9.5 ? 1 : 0) : (position(0, v(pointer)) > 0.5 ? 1 : 0))
BDA1 d1 0 V={vdd}*(v(bit) > 0.5 ? (position(1, v(pointer)) > 0.5 && position(1, v(pointer)) < 9.5 ? 1 : 0) : (position(1, v(pointer)) > 0.5 ? 1 : 0))
BDA2 d2 0 V={vdd}*(v(bit) > 0.5 ? (position(2, v(pointer)) > 0.5 && position(2, v(pointer)) < 9.5 ? 1 : 0) : (position(2, v(pointer)) > 0.5 ? 1 : 0))
BDA3 d3 0 V={vdd}*(v(bit) > 0.5 ? (position(3, v(pointer)) > 0.5 && position(3, v(pointer)) < 9.5 ? 1 : 0) : (position(3, v(pointer)) > 0.5 ? 1 : 0))
BDA4 d4 0 V={vdd}*(v(bit) > 0.5 ? (position(4, v(pointer)) > 0.5 && position(4, v(pointer)) < 9.5 ? 1 : 0) : (position(4, v(pointer)) > 0.5 ? 1 : 0))
BDA5 d5 0 V={vdd}*(v(bit) > 0.5 ? (position(5, v(pointer)) > 0.5 && position(5, v(pointer)) < 9.5 ? 1 : 0) : (position(5, v(pointer)) > 0.5 ? 1 : 0))
BDA6 d6 0 V={vdd}*(v(bit) > 0.5 ? (position(6, v(pointer)) > 0.5 && position(6, v(pointer)) < 9.5 ? 1 : 0) : (position(6, v(pointer)) > 0.5 ? 1 : 0))
BDA7 d7 0 V={vdd}*(v(bit) > 0.5 ? (position(7, v(pointer)) > 0.5 && position(7, v(pointer)) < 9.5 ? 1 : 0) : (position(7, v(pointer)) > 0.5 ? 1 : 0))
BDA8 d8 0 V={vdd}*(v(bit) > 0.5 ? (position(8, v(pointer)) > 0.5 && position(8, v(pointer)) < 9.5 ? 1 : 0) : (position(8, v(pointer)) > 0.5 ? 1 : 0))
BDA9 d9 0 V={vdd}*(v(bit) > 0.5 ? (position(9, v(pointer)) > 0.5 && position(9, v(pointer)) < 9.5 ? 1 : 0) : (position(9, v(pointer)) > 0.5 ? 1 : 0))
BDA10 d10 0 V={vdd}*(v(bit) > 0.5 ? (position(10, v(pointer)) > 0.5 && position(10, v(pointer)) < 9.5 ? 1 : 0) : (position(10, v(pointer)) > 0.5 ? 1 : 0))
BDA11 d11 0 V={vdd}*(v(bit) > 0.5 ? (position(11, v(pointer)) > 0.5 && position(11, v(pointer)) < 9.5 ? 1 : 0) : (position(11, v(pointer)) > 0.5 ? 1 : 0))
BDB0 d12 0 V={vdd}*(position(0, v(pointer)) > 0.5 && position(0, v(pointer)) < 9.5 ? 1 : 0)
BDB1 d13 0 V={vdd}*(position(1, v(pointer)) > 0.5 && position(1, v(pointer)) < 9.5 ? 1 : 0)
BDB2 d14 0 V={vdd}*(position(2, v(pointer)) > 0.5 && position(2, v(pointer)) < 9.5 ? 1 : 0)
BDB3 d15 0 V={vdd}*(position(3, v(pointer)) > 0.5 && position(3, v(pointer)) < 9.5 ? 1 : 0)
BDB4 d16 0 V={vdd}*(position(4, v(pointer)) > 0.5 && position(4, v(pointer)) < 9.5 ? 1 : 0)
BDB5 d17 0 V={vdd}*(position(5, v(pointer)) > 0.5 && position(5, v(pointer)) < 9.5 ? 1 : 0)
BDB6 d18 0 V={vdd}*(position(6, v(pointer)) > 0.5 && position(6, v(pointer)) < 9.5 ? 1 : 0)
BDB7 d19 0 V={vdd}*(position(7, v(pointer)) > 0.5 && position(7, v(pointer)) < 9.5 ? 1 : 0)
BDB8 d20 0 V={vdd}*(position(8, v(pointer)) > 0.5 && position(8, v(pointer)) < 9.5 ? 1 : 0)
BDB9 d21 0 V={vdd}*(position(9, v(pointer)) > 0.5 && position(9, v(pointer)) < 9.5 ? 1 : 0)
BDB10 d22 0 V={vdd}*(position(10, v(pointer)) > 0.5 && position(10, v(pointer)) < 9.5 ? 1 : 0)
BDB11 d23 0 V={vdd}*(position(11, v(pointer)) > 0.5 && position(11, v(pointer)) < 9.5 ? 1 : 0)
BVA0 v0 0 V={vdd}*(position(0, v(pointer)) < 0.5 ? 1 : 0)
BVA1 v1 0 V={vdd}*(position(1, v(pointer)) < 0.5 ? 1 : 0)
BVA2 v2 0 V={vdd}*(position(2, v(pointer)) < 0.5 ? 1 : 0)
BVA3 v3 0 V={vdd}*(position(3, v(pointer)) < 0.5 ? 1 : 0)
BVA4 v4 0 V={vdd}*(position(4, v(pointer)) < 0.5 ? 1 : 0)
BVA5 v5 0 V={vdd}*(position(5, v(pointer)) < 0.5 ? 1 : 0)
BVA6 v6 0 V={vdd}*(position(6, v(pointer)) < 0.5 ? 1 : 0)
BVA7 v7 0 V={vdd}*(position(7, v(pointer)) < 0.5 ? 1 : 0)
BVA8 v8 0 V={vdd}*(position(8, v(pointer)) < 0.5 ? 1 : 0)
BVA9 v9 0 V={vdd}*(position(9, v(pointer)) < 0.5 ? 1 : 0)
BVA10 v10 0 V={vdd}*(position(10, v(pointer)) < 0.5 ? 1 : 0)
BVA11 v11 0 V={vdd}*(position(11, v(pointer)) < 0.5 ? 1 : 0)
BVB0 v12 0 V={vdd}*(v(bit) > 0.5 ? (position(0, v(pointer)) < 0.5 ? 1 : 0) : 0)
BVB1 v13 0 V={vdd}*(v(bit) > 0.5 ? (position(1, v(pointer)) < 0.5 ? 1 : 0) : 0)
BVB2 v14 0 V={vdd}*(v(bit) > 0.5 ? (position(2, v(pointer)) < 0.5 ? 1 : 0) : 0)
BVB3 v15 0 V={vdd}*(v(bit) > 0.5 ? (position(3, v(pointer)) < 0.5 ? 1 : 0) : 0)
BVB4 v16 0 V={vdd}*(v(bit) > 0.5 ? (position(4, v(pointer)) < 0.5 ? 1 : 0) : 0)
BVB5 v17 0 V={vdd}*(v(bit) > 0.5 ? (position(5, v(pointer)) < 0.5 ? 1 : 0) : 0)
BVB6 v18 0 V={vdd}*(v(bit) > 0.5 ? (position(6, v(pointer)) < 0.5 ? 1 : 0) : 0)
BVB7 v19 0 V={vdd}*(v(bit) > 0.5 ? (position(7, v(pointer)) < 0.5 ? 1 : 0) : 0)
BVB8 v20 0 V={vdd}*(v(bit) > 0.5 ? (position(8, v(pointer)) < 0.5 ? 1 : 0) : 0)
BVB9 v21 0 V={vdd}*(v(bit) > 0.5 ? (position(9, v(pointer)) < 0.5 ? 1 : 0) : 0)
BVB10 v22 0 V={vdd}*(v(bit) > 0.5 ? (position(10, v(pointer)) < 0.5 ? 1 : 0) : 0)
BVB11 v23 0 V={vdd}*(v(bit) > 0.5 ? (position(11, v(pointer)) < 0.5 ? 1 : 0) : 0)

* core lines
* the gains stand for the charge of a settled phase 2, so LINE_H is driven as stiffly as LINE_Z. The core's
* 100 kohm and the 2.2 pF of the line settle long before phase 2 ends, but they would cut the gain at 10 kHz.
* LINE_L carries no signal and keeps the 600 kohm of the low-current transistor
Bline_l line_l_src 0 V=0.571 - 1.85e-3*temper
Bline_h line_h_src 0 V=0.571 - 1.85e-3*temper + 0.043*(temper + 273.15)/273.15
Vac_l line_l_src line_l_ac dc 0 ac 0
Vac_h line_h_src line_h_ac dc 0 ac 0
Vac_z 0 line_z_ac dc 0 ac 0
Rline_l line_l_ac line_l 600k
Rline_h line_h_ac line_h 20
Rline_z line_z_ac line_z 20
