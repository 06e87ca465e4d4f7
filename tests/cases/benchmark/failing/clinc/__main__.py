import sys

print("characterise: 1 timing tasks")
print("clinc: no netlist for sg13g2_inv_1", file=sys.stderr)
sys.exit(2)
