# Yosys rejects return statements and casts of int arguments

The Gray-code helpers of sar_logic were first written with `return` and with size casts of an `int` argument (`4'(number)`). Yosys read_verilog stopped on both with "syntax error, unexpected TOK_CONSTVAL" and "unexpected TOK_ID", while Icarus accepted them.

The helpers now assign to the function name, take 4-bit arguments and cast only constants. The same source passes through Yosys and Icarus unchanged.
