// notar_model_dpi.cpp -- the C API of notar_model_dpi.h over notar::Lane. No globals but the
// text of the last error (thread-local), so several lanes may run at once.
#include "notar_model_dpi.h"

#include <exception>
#include <string>

#include "notar_model.h"

namespace {
thread_local std::string last_error;

struct Handle {
    static constexpr unsigned MAGIC = 0x4E4F5441u;   // "NOTA"
    unsigned magic = MAGIC;
    notar::Lane lane;
    Handle(const notar::Params& p, const notar::ChannelFrontEnd& c, int seed) : lane(p, c, seed) {}
};

Handle* cast(void* h) {
    Handle* x = static_cast<Handle*>(h);
    if (!x || x->magic != Handle::MAGIC) {
        last_error = "not a model handle";
        return nullptr;
    }
    return x;
}
}  // namespace

extern "C" {

void* notar_model_open(const char* params_path, const char* channel_path, double channel_length,
                       int seed) {
    try {
        if (!params_path || !channel_path) throw notar::ParamError("a path is NULL");
        notar::Params p = notar::Params::read(params_path);
        notar::ChannelFrontEnd ch(channel_path, channel_length);
        last_error.clear();
        return new Handle(p, ch, seed);
    } catch (const std::exception& e) {
        last_error = e.what();
        return nullptr;
    }
}

const char* notar_model_last_error(void) { return last_error.c_str(); }

void notar_model_close(void* h) {
    Handle* x = cast(h);
    if (x) {
        x->magic = 0;
        delete x;
    }
}

int notar_model_set(void* h, const char* name, double value) {
    Handle* x = cast(h);
    if (!x || !name) return -1;
    if (!x->lane.set(name, value)) {
        last_error = std::string("unknown knob or bad value: ") + name;
        return -1;
    }
    return 0;
}

int notar_model_word(void* h, int boost, int thr_hi, int thr_mid, int thr_lo, int os_en,
                     int det_rst) {
    Handle* x = cast(h);
    if (!x) return -1;
    try {
        return x->lane.word(boost, thr_hi, thr_mid, thr_lo, os_en, det_rst);
    } catch (const std::exception& e) {
        last_error = e.what();
        return -1;
    }
}

int notar_model_det_ck(void* h) {
    Handle* x = cast(h);
    if (!x) return -1;
    return x->lane.det_ck();
}

int notar_model_symbol(void* h, int i) {
    Handle* x = cast(h);
    if (!x) return -1;
    try {
        return x->lane.symbol(i);
    } catch (const std::exception& e) {
        last_error = e.what();
        return -1;
    }
}

}  // extern "C"
