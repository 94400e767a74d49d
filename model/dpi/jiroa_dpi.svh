// jiroa_dpi.svh: the SystemVerilog imports of the model's DPI layer (model/dpi/jiroa_dpi.h,
// docs/interfaces.md). Include it inside the bench module or a package.
import "DPI-C" function int jm_open(input string params_file, input string case_file, input int seed);
import "DPI-C" function string jm_error();
import "DPI-C" function void jm_close();
import "DPI-C" function void jm_set_codes(input int bit_i, input int trim_e, input int trim_o, input int dly);
import "DPI-C" function void jm_set_idle(input int idle);
import "DPI-C" function void jm_put_tx(input int bit_i, input int tx_byte);
import "DPI-C" function void jm_step_byte();
import "DPI-C" function int jm_get_rx(input int bit_i);
import "DPI-C" function int jm_get_slicer_q(input int bit_i);
import "DPI-C" function int jm_best_dly(input int bit_i);
import "DPI-C" function int jm_best_trim(input int bit_i, input int slicer);
import "DPI-C" function real jm_trim_residual_v(input int bit_i, input int slicer, input int code);
import "DPI-C" function real jm_trim_resolution_v(input int n_dec, input real z);
