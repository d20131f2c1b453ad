Detector decision at zero skew follows the previous cycle
=========================================================

In the model bench's skew sweep at the typical corner, every skew runs twice, after a preset cycle of each sign.
At a skew of exactly zero bb kept the preset's decision both times, so one skew carried two decisions and the fit stopped.
The switch point lies between -0.2 and +0.2 ps, and at zero the arbiter resolves a tie toward its previous state.
The fit now sets such a skew aside when it lies inside the bracket where the decision changes, and fails if it lies outside.
