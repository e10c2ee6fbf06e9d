# 121 yosys read_verilog rejected the package import

**Failure.** `yosys -p "read_verilog -sv rtl/toril_pkg.sv rtl/prbs_gen.sv; synth -top prbs_gen"` stopped
with `syntax error, unexpected TOK_IMPORT` on `import toril_pkg::*;`, both in the module header and in the
module body, and with `unexpected '{'` on a function's `return {shift, word};`. Icarus 13, Verilator 5 and
`read_slang` took both forms.

**Cause.** The built-in Verilog front end of yosys 0.69 supports package items by scoped name only and no
`return` of a concatenation.

**Fix.** The modules name package items as `toril_pkg::NAME` and functions assign their result to the
function name. Every data path module now synthesises with both `read_verilog -sv` and `read_slang`.
