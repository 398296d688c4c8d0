.subckt core pad out drain vb1 vb2 vbsink en_b bypass bypass_b vdd vss
xlna pad gate1 drain en_b vdd vss lna
xbuf drain gate2 out vbsink bypass bypass_b en_b vdd vss buf
xsw vb1 gate1 vb2 gate2 bypass bypass_b vdd vss bias_sw
.ends core
