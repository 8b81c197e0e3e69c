* TRIM LINES FOR A RATIO READ
* The lines of trim_lines.inc, driven as the logic does before a ratio read:
* every line is high from t_power to t_code, so that every bottom plate of both
* arrays is grounded through its switch, and then follows the code.
.param coarse_units={floor(code/16)} fine_units={code-16*floor(code/16)} r_drive=2.5k
Vall_units all_units 0 pwl(0 0 {t_power} 0 {t_power + 100p} {precondition} {t_code} {precondition}
+ {t_code + 100p} 0)
Bc0 c0_drive 0 v=v(vdd)*max({coarse_units>0}, v(all_units))
Bc1 c1_drive 0 v=v(vdd)*max({coarse_units>1}, v(all_units))
Bc2 c2_drive 0 v=v(vdd)*max({coarse_units>2}, v(all_units))
Bc3 c3_drive 0 v=v(vdd)*max({coarse_units>3}, v(all_units))
Bc4 c4_drive 0 v=v(vdd)*max({coarse_units>4}, v(all_units))
Bc5 c5_drive 0 v=v(vdd)*max({coarse_units>5}, v(all_units))
Bc6 c6_drive 0 v=v(vdd)*max({coarse_units>6}, v(all_units))
Rc0 c0_drive c0 {r_drive}
Rc1 c1_drive c1 {r_drive}
Rc2 c2_drive c2 {r_drive}
Rc3 c3_drive c3 {r_drive}
Rc4 c4_drive c4 {r_drive}
Rc5 c5_drive c5 {r_drive}
Rc6 c6_drive c6 {r_drive}
Bf0 f0_drive 0 v=v(vdd)*max({fine_units>0}, v(all_units))
Bf1 f1_drive 0 v=v(vdd)*max({fine_units>1}, v(all_units))
Bf2 f2_drive 0 v=v(vdd)*max({fine_units>2}, v(all_units))
Bf3 f3_drive 0 v=v(vdd)*max({fine_units>3}, v(all_units))
Bf4 f4_drive 0 v=v(vdd)*max({fine_units>4}, v(all_units))
Bf5 f5_drive 0 v=v(vdd)*max({fine_units>5}, v(all_units))
Bf6 f6_drive 0 v=v(vdd)*max({fine_units>6}, v(all_units))
Bf7 f7_drive 0 v=v(vdd)*max({fine_units>7}, v(all_units))
Bf8 f8_drive 0 v=v(vdd)*max({fine_units>8}, v(all_units))
Bf9 f9_drive 0 v=v(vdd)*max({fine_units>9}, v(all_units))
Bf10 f10_drive 0 v=v(vdd)*max({fine_units>10}, v(all_units))
Bf11 f11_drive 0 v=v(vdd)*max({fine_units>11}, v(all_units))
Bf12 f12_drive 0 v=v(vdd)*max({fine_units>12}, v(all_units))
Bf13 f13_drive 0 v=v(vdd)*max({fine_units>13}, v(all_units))
Bf14 f14_drive 0 v=v(vdd)*max({fine_units>14}, v(all_units))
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
