#include "ngspice/runner.h"

#include <sched.h>

#include <algorithm>
#include <atomic>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <mutex>
#include <sstream>
#include <thread>

namespace poram::ngspice {

namespace {

double free_memory_gb()
{
    std::ifstream meminfo("/proc/meminfo");
    std::string key;
    double kilobytes = 0;
    std::string unit;
    while (meminfo >> key >> kilobytes >> unit)
        if (key == "MemAvailable:")
            return kilobytes / 1048576.0;
    return 0;
}

}  // namespace

std::string read_text(const std::string& path)
{
    std::ifstream stream(path);
    if (!stream)
        throw Error(path + ": cannot open");
    std::stringstream text;
    text << stream.rdbuf();
    return text.str();
}

std::string ngspice_command()
{
    const char* command = std::getenv("PORAM_NGSPICE");
    return command ? command : "ngspice";
}

int quota_cores(const std::string& cpu_max, const std::string& source)
{
    std::istringstream words(cpu_max);
    std::string quota;
    double period = 0;
    if (!(words >> quota >> period) || period <= 0)
        throw Error(source + ": unparsed CPU quota '" + cpu_max + "'");
    if (quota == "max")
        return 0;
    double microseconds = 0;
    try {
        size_t used = 0;
        microseconds = std::stod(quota, &used);
        if (used != quota.size())
            throw std::invalid_argument(quota);
    } catch (const std::exception&) {
        throw Error(source + ": unparsed CPU quota '" + cpu_max + "'");
    }
    return std::max(1, static_cast<int>(microseconds / period));
}

// hardware_concurrency() counts every online core, also those that taskset leaves out, and a
// container's CPU quota shows in neither
int usable_cores()
{
    int cores = static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
    cpu_set_t set;
    CPU_ZERO(&set);
    if (sched_getaffinity(0, sizeof set, &set) == 0)
        cores = std::max(1, CPU_COUNT(&set));
    const std::string cpu_max = "/sys/fs/cgroup/cpu.max";
    std::ifstream quota(cpu_max);
    std::string text;
    if (quota && std::getline(quota, text)) {
        int limit = quota_cores(text, cpu_max);
        if (limit > 0)
            cores = std::min(cores, limit);
    }
    return cores;
}

int worker_count(double memory_gb_per_run)
{
    int by_memory = static_cast<int>(free_memory_gb() / memory_gb_per_run);
    return std::max(1, std::min(usable_cores(), by_memory));
}

std::string usage_mark()
{
    return "rusage totalcputime\n";
}

SessionTimes session_times(const std::string& output, const std::string& source)
{
    static const std::string key = "Total elapsed time (seconds) =";
    std::vector<double> marks;
    std::istringstream lines(output);
    for (std::string line; std::getline(lines, line);) {
        size_t at = line.find(key);
        if (at == std::string::npos)
            continue;
        std::istringstream value(line.substr(at + key.size()));
        double seconds = 0;
        if (!(value >> seconds))
            throw Error(source + ": unparsed usage mark '" + line + "'");
        if (!marks.empty() && seconds < marks.back())
            throw Error(source + ": usage marks go back in time");
        marks.push_back(seconds);
    }
    SessionTimes times;
    if (marks.empty())
        return times;
    if (marks.size() % 2 != 1)
        throw Error(source + ": " + std::to_string(marks.size()) + " usage marks, expected one at the start and a pair around every transient");
    times.setup_seconds = marks.front();
    times.transient_seconds = 0;
    for (size_t mark = 1; mark + 1 < marks.size(); mark += 2)
        times.transient_seconds += marks[mark + 1] - marks[mark];
    return times;
}

void run_jobs(std::vector<Job>& jobs, int workers)
{
    std::atomic<size_t> next{0};
    std::mutex lock;
    std::vector<std::string> failures;
    size_t ended = 0;

    auto work = [&]() {
        for (size_t index = next++; index < jobs.size(); index = next++) {
            Job& job = jobs[index];
            try {
                std::filesystem::create_directories(job.folder);
                std::ofstream(job.folder + "/deck.sp") << job.deck;
                if (!job.spiceinit.empty())
                    std::ofstream(job.folder + "/.spiceinit") << job.spiceinit;
                std::string command = "cd '" + job.folder + "' && /usr/bin/time -f '%e %M' -o usage.txt " + ngspice_command() +
                                      " -b deck.sp > ngspice.out 2>&1";
                int status = std::system(command.c_str());
                std::string output = read_text(job.folder + "/ngspice.out");
                if (status != 0)
                    throw Error(job.folder + "/deck.sp: ngspice exited with status " + std::to_string(status));
                std::istringstream usage(read_text(job.folder + "/usage.txt"));
                double kilobytes = 0;
                if (!(usage >> job.seconds >> kilobytes))
                    throw Error(job.folder + "/usage.txt: no time and memory of the session");
                job.peak_mb = kilobytes / 1024;
                SessionTimes times = session_times(output, job.folder + "/ngspice.out");
                job.setup_seconds = times.setup_seconds;
                job.transient_seconds = times.transient_seconds;
                job.read(output);
            } catch (const std::exception& error) {
                std::lock_guard<std::mutex> guard(lock);
                failures.push_back(error.what());
            }
            std::lock_guard<std::mutex> guard(lock);
            std::filesystem::path folder(job.folder), owner = folder.parent_path();
            if (owner.filename() == "runs")
                owner = owner.parent_path();
            std::cerr << "poram: " << owner.filename().string() << "/" << folder.filename().string() << " ended after "
                      << static_cast<long>(job.seconds + 0.5) << " s, " << static_cast<long>(job.peak_mb + 0.5) << " MB; " << jobs.size() - ++ended
                      << " of " << jobs.size() << " sessions left\n";
        }
    };

    std::vector<std::thread> threads;
    for (int i = 0; i < std::max(1, workers); ++i)
        threads.emplace_back(work);
    for (auto& thread : threads)
        thread.join();

    if (!failures.empty()) {
        std::string message = std::to_string(failures.size()) + " of " + std::to_string(jobs.size()) + " runs failed:";
        for (const auto& failure : failures)
            message += "\n  " + failure;
        throw Error(message);
    }
}

}  // namespace poram::ngspice
