# HR_NP given as a bare number instead of a table
HR_NP = 1.00
