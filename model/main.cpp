// adpll_model PARAMS TASK [options]: the ADPLL's loop model around the Verilated logic.
#include <cstdio>
#include <cstring>
#include <stdexcept>
#include <string>

#include "tasks.h"

namespace {

const char* usage =
    "usage: adpll_model PARAMS TASK [options]\n"
    "  cold  [--n N] [--seed S]      cold start: cal_fail, m24, gf, kckf, lock_us\n"
    "  sweep [--seed S]              all 156 ordered N pairs: settle_us, settle_from, settle_to, sweep_cpu_s\n"
    "  bw    [--seeds K]             bandwidth and peaking at every N: bw_min_mhz, bw_max_mhz, peaking_db\n"
    "  tones                         dither tones, fraction 1/16: dither_tone_dbc\n"
    "  step  --coarse C --fine F --phase-s P --final-s X --cycles K --out FILE [--gf G] [--kckf K]\n"
    "                                BAND_OFF / NORM_OFF start: step_settle_ns, step_overshoot_ps\n"
    "                                about the given final value X\n"
    "  open  --coarse C --fine F --n N [--cycles K]   fixed code, open loop: DCO and divider\n"
    "  noise [--coarse C] [--fine F] [--cycles K] [--seed S]  free-running DCO: phase noise, jitter\n"
    "  jitter [--sources all|dco|dither|tdc] [--seed S] [--cycles K] [--spectrum FILE]\n"
    "                                locked at 6 GHz: jitter_ps (10 kHz to 100 MHz) by source\n"
    "  response --n N [--seeds K] [--steps S] [--gf G] [--kckf K] [--step-s P]\n"
    "                                reference phase steps in lock at one N: overshoot, bw, peaking\n"
    "  selftest                      the model's own pieces on known answers\n";

}  // namespace

int main(int argc, char** argv) {
    if (argc < 3) {
        std::fputs(usage, stderr);
        return 2;
    }
    try {
        std::string task = argv[2];
        Options o;
        for (int i = 3; i < argc; ++i) {
            std::string k = argv[i];
            if (k.rfind("--", 0) != 0 || i + 1 >= argc)
                throw std::runtime_error("option '" + k + "' needs a value (--name VALUE)");
            o[k.substr(2)] = argv[++i];
        }
        Params p = read_params(argv[1]);
        if (task == "cold") return task_cold(p, o);
        if (task == "sweep") return task_sweep(p, o);
        if (task == "bw") return task_bw(p, o);
        if (task == "tones") return task_tones(p, o);
        if (task == "step") return task_step(p, o);
        if (task == "open") return task_open(p, o);
        if (task == "noise") return task_noise(p, o);
        if (task == "jitter") return task_jitter(p, o);
        if (task == "response") return task_response(p, o);
        if (task == "selftest") return task_selftest(p, o);
        std::fprintf(stderr, "adpll_model: unknown task '%s'\n%s", task.c_str(), usage);
        return 2;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "adpll_model: %s\n", e.what());
        return 1;
    }
}
