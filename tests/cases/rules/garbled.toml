[HR_NP
min = 1.00
