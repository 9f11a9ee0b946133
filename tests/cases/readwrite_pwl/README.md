# Read and write bench case from piecewise-linear curves

The files have the layout that `benches/readwrite.spice` writes at 1.8 V, and all four are generated
by `../readwrite_pwl.py` (wrdata files carry no comments, so this note says so). The read butterfly
comes from two inverters whose outputs fall linearly between two input voltages, so its largest
squares are known in closed form. In each write sweep the storage nodes move linearly around a trip
that lies between two sweep points, so linear interpolation finds it exactly.
