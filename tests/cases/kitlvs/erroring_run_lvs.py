# Stands in for the kit's run_lvs.py: prints KLayout's error for a cell the layout lacks and exits 1
import sys

print("21-Dec-2026 01:07:57 | INFO    | Running SG13G2 LVS checks")
print("ERROR: In /pdk/sg13g2.lvs: 'source': Cell name ub_tap_gr not found in input layout")
print("ERROR: RuntimeError: 'source': Cell name ub_tap_gr not found in input layout in Executable::execute")
sys.exit(1)
