/* notar_model_dpi.h -- C linkage of the NOTAR lane model (model/notar_model.h), for the
 * SystemVerilog bench (`import "DPI-C"`) and the IBIS-AMI library.
 *
 * params_path:    a parameter file written by notar/model_params.py (e.g. model/params_tt.txt)
 * channel_path:   the channel's S21 between matched terminations (lines: frequency_hz re im)
 * channel_length: the channel as S21^length (1 = the project's channel; 3 = beyond the CTLE)
 * seed:           seed of the noise and jitter draws
 *
 * Symbols: PRBS7 PAM4 from state 0x7F as notar/prbs.py. Each notar_model_word advances 8
 * symbols and returns din[23:0] = {hi[7:0], mid[7:0], lo[7:0]}, bit j of each byte symbol j of
 * the word (bit 0 the earliest). notar_model_symbol(h, i) is the level 0..3 sent as symbol i
 * of that word (decisions have no latency in the model).
 * Errors: notar_model_open returns NULL and notar_model_last_error() says why; the other calls
 * return -1 on a bad handle or argument (notar_model_last_error says why).
 */
#ifndef NOTAR_MODEL_DPI_H
#define NOTAR_MODEL_DPI_H

#ifdef __cplusplus
extern "C" {
#endif

void* notar_model_open(const char* params_path, const char* channel_path, double channel_length,
                       int seed);
const char* notar_model_last_error(void);
void notar_model_close(void* h);
/* case knobs, 0 ok, -1 unknown name or bad value:
 *   slicer_offset_mv_hi, slicer_offset_mv_mid, slicer_offset_mv_lo  (mV, added to the extracted offset)
 *   det_stuck     (-1 off, 0 or 1: det_q stuck)
 *   noise_mv      (input-referred noise sigma, mV, overrides the file's noise_sigma_mv)
 *   vdd_ramp_mv   (supply ramp span over ramp_symbols from now: vdd -span/2 .. +span/2)
 *   temp_ramp_c   (temperature ramp span from now: 50 C -span/2 .. +span/2)
 * and, beyond PLAN's list: jitter_ps (sigma, ps), ramp_symbols (default 1e6),
 *   sample_time_ps (the decision instant after a symbol's launch; default: the centre of the
 *   best boost code's eye at the corner) */
int notar_model_set(void* h, const char* name, double value);
int notar_model_word(void* h, int boost, int thr_hi, int thr_mid, int thr_lo, int os_en,
                     int det_rst);
int notar_model_det_ck(void* h);
int notar_model_symbol(void* h, int i);

#ifdef __cplusplus
}
#endif
#endif
