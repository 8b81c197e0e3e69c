* TRIM LINES
* Thermometer lines for the code parameter, each behind a stdcell's output
* resistance. A line that is set follows the supply, as the logic's output would.
.param coarse_units={floor(code/16)} fine_units={code-16*floor(code/16)} r_drive=2.5k
Ec0 c0_drive 0 vdd 0 {coarse_units>0}
Ec1 c1_drive 0 vdd 0 {coarse_units>1}
Ec2 c2_drive 0 vdd 0 {coarse_units>2}
Ec3 c3_drive 0 vdd 0 {coarse_units>3}
Ec4 c4_drive 0 vdd 0 {coarse_units>4}
Ec5 c5_drive 0 vdd 0 {coarse_units>5}
Ec6 c6_drive 0 vdd 0 {coarse_units>6}
Rc0 c0_drive c0 {r_drive}
Rc1 c1_drive c1 {r_drive}
Rc2 c2_drive c2 {r_drive}
Rc3 c3_drive c3 {r_drive}
Rc4 c4_drive c4 {r_drive}
Rc5 c5_drive c5 {r_drive}
Rc6 c6_drive c6 {r_drive}
Ef0 f0_drive 0 vdd 0 {fine_units>0}
Ef1 f1_drive 0 vdd 0 {fine_units>1}
Ef2 f2_drive 0 vdd 0 {fine_units>2}
Ef3 f3_drive 0 vdd 0 {fine_units>3}
Ef4 f4_drive 0 vdd 0 {fine_units>4}
Ef5 f5_drive 0 vdd 0 {fine_units>5}
Ef6 f6_drive 0 vdd 0 {fine_units>6}
Ef7 f7_drive 0 vdd 0 {fine_units>7}
Ef8 f8_drive 0 vdd 0 {fine_units>8}
Ef9 f9_drive 0 vdd 0 {fine_units>9}
Ef10 f10_drive 0 vdd 0 {fine_units>10}
Ef11 f11_drive 0 vdd 0 {fine_units>11}
Ef12 f12_drive 0 vdd 0 {fine_units>12}
Ef13 f13_drive 0 vdd 0 {fine_units>13}
Ef14 f14_drive 0 vdd 0 {fine_units>14}
Rf0 f0_drive f0 {r_drive}
Rf1 f1_drive f1 {r_drive}
Rf2 f2_drive f2 {r_drive}
Rf3 f3_drive f3 {r_drive}
Rf4 f4_drive f4 {r_drive}
Rf5 f5_drive f5 {r_drive}
Rf6 f6_drive f6 {r_drive}
Rf7 f7_drive f7 {r_drive}
Rf8 f8_drive f8 {r_drive}
Rf9 f9_drive f9 {r_drive}
Rf10 f10_drive f10 {r_drive}
Rf11 f11_drive f11 {r_drive}
Rf12 f12_drive f12 {r_drive}
Rf13 f13_drive f13 {r_drive}
Rf14 f14_drive f14 {r_drive}
