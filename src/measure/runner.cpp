#include "measure/runner.h"

#include "measure/read_deck.h"

#include <algorithm>
#include <atomic>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <sstream>
#include <thread>

namespace poram::measure {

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

int worker_count(double memory_gb_per_run)
{
    int cores = static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
    int by_memory = static_cast<int>(free_memory_gb() / memory_gb_per_run);
    return std::max(1, std::min(cores, by_memory));
}

void run_jobs(std::vector<Job>& jobs, int workers)
{
    std::atomic<size_t> next{0};
    std::mutex lock;
    std::vector<std::string> failures;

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
                job.read(output);
            } catch (const std::exception& error) {
                std::lock_guard<std::mutex> guard(lock);
                failures.push_back(error.what());
            }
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

}  // namespace poram::measure
