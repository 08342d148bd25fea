# Stands in for the kit's run_lvs.py: writes nothing and exits 3
import sys

sys.exit(3)
