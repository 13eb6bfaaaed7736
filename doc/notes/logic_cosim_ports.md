# d_cosim vector order and control-language comparisons

The Verilator shim of d_cosim maps d_cosim input k to bit (MSB - k) of the vector port, and lists outputs from the MSB down. The instance therefore names `din[19]` first and `din[0]` (CLK) last, and `dout[13]` (DONE) first. A reversed list still loads and runs, so the smoke deck sets AVG to 1 and checks the times of FORCE and DONE, which move if AVG is read in the wrong order.

In an ngspice .control block, `>` in a `let` expression is taken as an output redirection ("ambiguous output redirect"), and empty files named after the right operand (`0.9`, `0.9)`) appear in the working folder. Use `gt` instead.
