#pragma once

#include "ngspice/error.h"

#include <functional>
#include <string>
#include <vector>

namespace poram::ngspice {

struct Job {
    std::string folder;        // its own run folder
    std::string deck;          // text of deck.sp
    std::string spiceinit;     // the kit's ngspice set-up, written as .spiceinit beside the deck
    std::function<void(const std::string& output)> read;  // throws on a failed point
    double seconds = 0;        // wall time and peak memory of the session, from /usr/bin/time
    double peak_mb = 0;
    double setup_seconds = -1;      // from the deck's usage marks; -1 where it prints none
    double transient_seconds = -1;
};

// A deck that prints ngspice's elapsed time ("rusage totalcputime") once when its control block
// starts and once on each side of every transient gives its session's set-up and transient seconds.
struct SessionTimes {
    double setup_seconds = -1;
    double transient_seconds = -1;
};

SessionTimes session_times(const std::string& output, const std::string& source);

// The usage marks that session_times() reads
std::string usage_mark();

struct RunLimits {
    int workers = 1;
    double memory_gb_per_run = 3.5;
};

// Workers no more than the cores this process may run on (taskset and cgroups included) and the
// free memory allow.
int worker_count(double memory_gb_per_run);
int usable_cores();

// Whole cores of a cgroup's cpu.max ("QUOTA PERIOD" in microseconds, at least 1), or 0 for "max"
int quota_cores(const std::string& cpu_max, const std::string& source);

// Runs each deck once in ngspice (batch mode, one thread) and hands its log to the reader, in the
// order given, so the longest sessions go first. A line goes to standard error as each session ends.
// Every failure is collected and rethrown together once all jobs have ended.
void run_jobs(std::vector<Job>& jobs, int workers);

std::string ngspice_command();

std::string read_text(const std::string& path);  // throws when the file cannot be opened

}  // namespace poram::ngspice
