// The model's tasks (INTERFACE section 4): each prints `name = value` lines on stdout.
#pragma once
#include <map>
#include <string>

#include "params.h"

using Options = std::map<std::string, std::string>;

int task_cold(const Params& p, const Options& o);
int task_sweep(const Params& p, const Options& o);
int task_bw(const Params& p, const Options& o);
int task_tones(const Params& p, const Options& o);
int task_step(const Params& p, const Options& o);
int task_open(const Params& p, const Options& o);
int task_noise(const Params& p, const Options& o);
int task_jitter(const Params& p, const Options& o);
int task_response(const Params& p, const Options& o);
int task_selftest(const Params& p, const Options& o);
