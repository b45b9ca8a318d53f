#include "ngspice/runner.h"

#include <gtest/gtest.h>

#include <sched.h>

using namespace poram;

namespace {

std::string mark(double seconds)
{
    return "Total elapsed time (seconds) = " + std::to_string(seconds) + " \n";
}

}  // namespace

TEST(SessionTimes, SetupAndTransientsFromTheMarks)
{
    // set-up 18 s; transients of 400 s and 380 s with 10 s of measures between them
    const std::string output = "Circuit: deck\n" + mark(18) + "poram run 0\n" + mark(19) + "No. of Data Rows : 9000\n" + mark(419) +
                               "rise_delay_0_0_zero_idle = 3e-09\n" + mark(429) + mark(809) + "ngspice-45 done\n";
    auto times = ngspice::session_times(output, "deck");
    EXPECT_DOUBLE_EQ(times.setup_seconds, 18);
    EXPECT_DOUBLE_EQ(times.transient_seconds, 780);
}

TEST(SessionTimes, NoMarksLeaveTheSplitUnknown)
{
    auto times = ngspice::session_times("poram run 0\nrise_delay_0_0_zero_idle = 3e-09\n", "deck");
    EXPECT_LT(times.setup_seconds, 0);
    EXPECT_LT(times.transient_seconds, 0);
}

TEST(SessionTimes, BrokenMarksFail)
{
    // a transient without its closing mark, marks that run backwards, and a garbled value
    EXPECT_THROW(ngspice::session_times(mark(18) + mark(19), "deck"), ngspice::Error);
    EXPECT_THROW(ngspice::session_times(mark(18) + mark(419) + mark(19), "deck"), ngspice::Error);
    EXPECT_THROW(ngspice::session_times("Total elapsed time (seconds) = soon\n", "deck"), ngspice::Error);
}

TEST(Workers, FollowTheCoresThisProcessMayUse)
{
    cpu_set_t set;
    CPU_ZERO(&set);
    ASSERT_EQ(sched_getaffinity(0, sizeof set, &set), 0);
    EXPECT_LE(ngspice::usable_cores(), CPU_COUNT(&set));  // less under a cgroup quota

    // one core left to the process
    cpu_set_t one;
    CPU_ZERO(&one);
    for (int core = 0; core < CPU_SETSIZE; ++core)
        if (CPU_ISSET(core, &set)) {
            CPU_SET(core, &one);
            break;
        }
    ASSERT_EQ(sched_setaffinity(0, sizeof one, &one), 0);
    const int cores = ngspice::usable_cores();
    const int workers = ngspice::worker_count(0.001);
    sched_setaffinity(0, sizeof set, &set);
    EXPECT_EQ(cores, 1);
    EXPECT_EQ(workers, 1);
}

TEST(Workers, CgroupQuotaInWholeCores)
{
    EXPECT_EQ(ngspice::quota_cores("max 100000", "cpu.max"), 0);
    EXPECT_EQ(ngspice::quota_cores("200000 100000", "cpu.max"), 2);
    // just short of two cores, and a quota under one core
    EXPECT_EQ(ngspice::quota_cores("199999 100000", "cpu.max"), 1);
    EXPECT_EQ(ngspice::quota_cores("50000 100000", "cpu.max"), 1);
    EXPECT_THROW(ngspice::quota_cores("", "cpu.max"), ngspice::Error);
    EXPECT_THROW(ngspice::quota_cores("two 100000", "cpu.max"), ngspice::Error);
    EXPECT_THROW(ngspice::quota_cores("200000x 100000", "cpu.max"), ngspice::Error);
    EXPECT_THROW(ngspice::quota_cores("200000 0", "cpu.max"), ngspice::Error);
}
