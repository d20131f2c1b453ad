dco bench: no operating point from a window's preset
====================================================

The first band segments of the preset bench started the DCO with vctl, both integrator slices, S of the enabled units, err_p and err_n each held by ``.ic`` at the mean that the last window read.
With err_n 8 mV under err_p and the slices 15 mV above vctl, as a settled window reads them, the whole DCO found no operating point at the typical corner: gmin stepping, source stepping and the transient's own operating point all failed, and the next segment stopped at its first time point.
A development deck of the same DCO and preset converged at once with err_n held at err_p and the slices at vctl.
The bench now holds err_n at err_p and the slices and vctl together, and it raises that common start by the split and the offset that the window read, so the integrator keeps its charge and vctl falls to its preset as err_n leaves err_p.
