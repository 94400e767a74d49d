/* jiroa_dpi.h: the DPI layer between the logic's Verilator bench and the model (docs/interfaces.md).
 *
 * A thin extern "C" layer over one jiroa::Bus (model/src/bus.hpp). Plain int and const char* types,
 * so that these declarations equal the ones that Verilator writes for the imports of
 * model/dpi/jiroa_dpi.svh (SV `string` is const char*, `int` is int).
 *
 * Errors: jm_open returns 0 on success, else non-zero with the reason in jm_error(). Any later call
 * that fails (no bus open, a bit or code out of range) leaves its reason in jm_error(), prints it once
 * on stderr, and the int-valued calls then return -1; jm_error() is "" while nothing has failed since
 * jm_open. A bench should check jm_error() at its end.
 */
#ifndef JIROA_DPI_H
#define JIROA_DPI_H

#ifdef __cplusplus
extern "C" {
#endif

int jm_open(const char* params_file, const char* case_file, int seed); /* case_file "" : none */
const char* jm_error(void);
void jm_close(void);
void jm_set_codes(int bit, int trim_e, int trim_o, int dly);  /* trim: 7-bit, dly: 5-bit codes as on the pins */
void jm_set_idle(int idle);                                    /* 1: every data transmitter idle */
void jm_put_tx(int bit, int tx_byte);                          /* the byte to send next, D0 first */
void jm_step_byte(void);                                       /* one byte period (4 ns) on all bits */
int jm_get_rx(int bit);                                        /* the 8 decisions of that period, Q0 = bit 0 */
int jm_get_slicer_q(int bit);                                  /* {odd, even}: bit 1 odd, bit 0 even */
int jm_best_dly(int bit);                                      /* the model's largest-margin delay code, -1: none */
int jm_best_trim(int bit, int slicer);                         /* best trim pin code; slicer 0 even, 1 odd */
/* the offset search's view (docs/interfaces.md): a slicer's trip point at a trim pin code less the idle
 * front-end output (V at the slicer input), and the level resolution of a count of n_dec decisions
 * against n_dec/2 at z sigma of the count (V); both NaN on an error (reason in jm_error()) */
double jm_trim_residual_v(int bit, int slicer, int code);
double jm_trim_resolution_v(int n_dec, double z);

#ifdef __cplusplus
}
#endif

#endif
