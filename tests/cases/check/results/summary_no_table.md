
# CACE Summary for csa

**netlist source**: layout

