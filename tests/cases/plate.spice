* plate: schematic of the layout that tests/cases/plate.py draws (no devices)
.subckt plate A VSS
.ends plate
