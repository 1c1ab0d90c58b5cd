Icarus crash on an initialised variable in a function
-----------------------------------------------------

When the logic testbench gained its majority cases, vvp of Icarus Verilog 13.0
stopped with a segmentation fault (in of_RET_VEC4) before the testbench printed
anything, and iverilog had compiled it without a warning. The cause was a local
variable of an automatic function declared with an initialiser
(``int minority = (count - 1) / 2;``). The testbench's functions now declare
their variables and assign them in separate statements, and the bench runs in
Icarus and Verilator with the same number of checks.
