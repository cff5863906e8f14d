# ngspice control scripts: three traps

These came up while writing the IF buffer testbench.

- A `>` inside an `if` condition is taken as an output redirect ("ambiguous output redirect"), and the condition is not evaluated as written. We use `gt`, `lt`, `ge` and `le` in every control expression.
- `c` is the speed of light, so `print c` after `let c = ...` prints 2.998e8. Vectors get longer names.
- There is no `sum`. A sum is `mean(x) * length(x)`.

Vectors made with `let` after one analysis are not visible after the next one, because each analysis opens a new plot. The count of missing measures is therefore kept in a `set` variable, which is global.
