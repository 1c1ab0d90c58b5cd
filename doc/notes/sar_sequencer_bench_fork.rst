Logic testbench without fork
----------------------------

The first logic testbench drove the request pins from fork and join blocks
inside tasks. Icarus ran it, but Verilator 5.046 generated C++ that did not
compile (a fork synchronisation variable was not declared). The testbench now
schedules request pulses through counters that an always block decrements on
the falling clock edge, and it uses no fork. The logic bench runs the same
testbench in Icarus and in Verilator and reports the same number of checks from
both.
