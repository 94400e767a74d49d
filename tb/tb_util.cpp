// tb_util.cpp: C helpers of the logic's Verilator bench (tb/jiroa_tb.sv), by DPI-C.
#include <ctime>

extern "C" double tb_cpu_s() { return static_cast<double>(std::clock()) / CLOCKS_PER_SEC; }
