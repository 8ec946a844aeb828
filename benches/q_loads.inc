* Q loads: one kit inverter input each
xqload0 qload0 Q0 VDDLB 0 sg13g2_inv_1
xqload1 qload1 Q1 VDDLB 0 sg13g2_inv_1
xqload2 qload2 Q2 VDDLB 0 sg13g2_inv_1
xqload3 qload3 Q3 VDDLB 0 sg13g2_inv_1
xqload4 qload4 Q4 VDDLB 0 sg13g2_inv_1
xqload5 qload5 Q5 VDDLB 0 sg13g2_inv_1
xqload6 qload6 Q6 VDDLB 0 sg13g2_inv_1
xqload7 qload7 Q7 VDDLB 0 sg13g2_inv_1
xqload8 qload8 Q8 VDDLB 0 sg13g2_inv_1
xqload9 qload9 Q9 VDDLB 0 sg13g2_inv_1
xqload10 qload10 Q10 VDDLB 0 sg13g2_inv_1
xqload11 qload11 Q11 VDDLB 0 sg13g2_inv_1
xqload12 qload12 Q12 VDDLB 0 sg13g2_inv_1
xqload13 qload13 Q13 VDDLB 0 sg13g2_inv_1
xqload14 qload14 Q14 VDDLB 0 sg13g2_inv_1
xqload15 qload15 Q15 VDDLB 0 sg13g2_inv_1
