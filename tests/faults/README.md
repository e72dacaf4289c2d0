# Planted faults

Each fault is a patch that signoff applies to a copy of the project. The four faults of the specification are listed in signoff/pending until each lands with the part it guards.
