swcap_core: bit weights lost to a nested multiplier
===================================================

The first bank placed each bit as a unit-cell subcircuit with m set on the instance, and coarse bit 4 measured one C_u instead of sixteen.
ngspice passes an instance's m into a subcircuit that holds a kit transistor as that transistor's own m parameter, so the capacitor beside it was not multiplied, and nested m values are not compounded either.
Each bit now puts m directly on its kit switch and kit capacitor lines, and the weights were checked by an AC measurement of the bus.
