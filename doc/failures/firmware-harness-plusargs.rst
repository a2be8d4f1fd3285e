Bring-up run: model stopped before its first event
==================================================

**Failing case.** The first build of the bring-up run (logic and loop model verilated with `--cc --timing` around a C++ top, typical fit) aborted before reset, with Verilator reporting that $value$plusargs was called before the command line was passed in.

**Cause.** The filter model reads `+lpf_preset` at time zero. A C++ top that never hands a command line to its VerilatedContext ends the run at that call.

**Fix.** The C++ top passes a command line holding only the program's name, so the model always runs with its plusargs at their defaults and no argument of the bring-up run can reach it.
