# Hardening rules, written in Latin-1

[HR_NP]
min = 1.00  # µm
