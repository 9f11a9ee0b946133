# Explanations of the differences over 5% in the made-up runs beside this file

[sky130]
standby_leakage = "Sign-off takes the worst of 40 mismatch samples, where the optimiser simulates the cell without mismatch."

[ihp-sg13g2]
standby_leakage = "Sign-off takes the worst of 40 mismatch samples, where the optimiser simulates the cell without mismatch."
