# Figures vanished between ngspice analyses

The noise bench computed a figure after its first .noise run and could not find it after the AC run.

Cause: `let` puts a vector into the current plot, and each analysis opens a new plot.

Fix: each figure is copied into a control variable (`set name = "$&vector"`) right after its analysis, and the vectors are rebuilt from the variables at the end.
