#include "devices/run.h"

#include "devices/recorded.h"
#include "ngspice/corner.h"
#include "ngspice/kit.h"
#include "ngspice/runner.h"

#include <algorithm>
#include <cctype>
#include <chrono>
#include <cstdio>
#include <ctime>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <memory>
#include <optional>
#include <sstream>

namespace poram::devices {

namespace {

struct Round {
    size_t points = 0;
    size_t added = 0;
    double worst = 0;
    double seconds = 0;
    double peak_mb = 0;
};

struct Work {
    Geometry geometry;
    const ngspice::Corner* corner = nullptr;
    std::string folder;
    Family kind;
    Axes axes;
    Axes midpoints_swept;            // by every round, those of make devices included for recorded axes
    bool settled = false;
    std::vector<Round> rounds;
    Refinement refinement;
    SweepPlan plan;
    SweepResult result;

    // FINAL SESSION
    std::vector<Bias> random, reversed;
    Table table;
    Accuracy accuracy, symmetry, ramps;
    std::optional<Fit> fit;          // of recorded axes
    double session_seconds = 0;      // of the latest session
    double session_peak_mb = 0;
    std::optional<HandCheck> hand;

    std::string name() const { return geometry.key() + " at " + corner->name; }
    bool met() const
    {
        return accuracy.met() && symmetry.met() && ramps.met() && (!fit || fit->met()) && (!(geometry == hand_geometry) || (hand && hand->met()));
    }

    double total_seconds() const
    {
        double total = session_seconds;
        for (const Round& round : rounds)
            total += round.seconds;
        return total;
    }
};

std::string text_of(const char* format, double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, format, value);
    return buffer;
}

std::string bias_text(const Bias& bias)
{
    return "(" + text_of("%.4f", bias.vgs) + ", " + text_of("%.4f", bias.vds) + ", " + text_of("%.4f", bias.vbs) + ")";
}

std::string value_text(Quantity quantity, double value)
{
    return quantity == drain_current ? text_of("%.5g A", value) : text_of("%.5g fC", value * 1e15);
}

void add_values(std::vector<double>& into, const std::vector<double>& values)
{
    into.insert(into.end(), values.begin(), values.end());
    std::sort(into.begin(), into.end());
    into.erase(std::unique(into.begin(), into.end()), into.end());
}

void remember(Axes& swept, const Axes& axes)
{
    add_values(swept.vgs, midpoints(axes.vgs));
    add_values(swept.vds, midpoints(axes.vds));
    add_values(swept.vbs, midpoints(axes.vbs));
}

// Drops the printed rows from a log once read, because the table file keeps the values
void trim_log(const std::string& folder, const std::string& output)
{
    std::istringstream stream(output);
    std::ostringstream kept;
    std::string line;
    size_t rows = 0;
    while (std::getline(stream, line)) {
        if (!line.empty() && std::isdigit(static_cast<unsigned char>(line[0])))
            ++rows;
        else
            kept << line << "\n";
    }
    kept << "(" << rows << " printed rows read and left out of this log)\n";
    std::ofstream(folder + "/ngspice.out") << kept.str();
}

// Each worker reads its session and then runs after() on its own work item
void run_sessions(std::vector<Work*>& works, const std::string& stage, const std::string& template_text, const std::string& models,
                  const std::string& spiceinit, int workers, const std::function<void(Work&)>& after)
{
    std::vector<ngspice::Job> jobs;
    for (Work* work : works) {
        std::string folder = work->folder + "/" + stage;
        std::string deck;
        try {
            deck = sweep_deck(template_text, work->geometry, *work->corner, models, work->plan);
        } catch (const std::exception& error) {
            throw Error(work->name() + ": " + error.what());
        }
        jobs.push_back({folder, deck, spiceinit, [work, folder, &after](const std::string& output) {
                            try {
                                work->result = read_sweep(output, work->geometry, *work->corner, work->plan);
                                after(*work);
                            } catch (const std::exception& error) {
                                throw Error(folder + ": " + error.what());
                            }
                            trim_log(folder, output);
                        }});
    }
    std::cerr << "poram: devices " << stage << ": " << jobs.size() << " ngspice sessions on " << workers << " workers\n";
    ngspice::run_jobs(jobs, workers);
    for (size_t i = 0; i < works.size(); ++i) {
        works[i]->session_seconds = jobs[i].seconds;
        works[i]->session_peak_mb = jobs[i].peak_mb;
    }
}

std::string worst_text(const Worst& worst, bool pair)
{
    std::ostringstream text;
    text << text_of("%.3f", worst.ratio) << " " << quantity_name(worst.quantity) << " at " << bias_text(worst.at);
    if (pair)
        text << " from " << bias_text(worst.from);
    text << ": table " << value_text(worst.quantity, worst.table) << ", ngspice " << value_text(worst.quantity, worst.ngspice);
    return text.str();
}

struct Recording {
    const AxesFile* file = nullptr;  // the axes each table started from, or none
    std::string written;             // what became of --record-axes
};

std::string report(const DevicesSetup& setup, const std::vector<std::unique_ptr<Work>>& works, const std::map<Geometry, int>& geometries,
                   const std::string& command, const std::string& date, double seconds, int workers, const Recording& recording)
{
    double ngspice_seconds = 0;
    size_t sessions = 0;
    for (const auto& work : works) {
        ngspice_seconds += work->total_seconds();
        sessions += work->rounds.size() + 1;
    }

    std::ostringstream text;
    text << "Poram device tables of " << setup.macro << "\n\n"
         << "command: " << command << "\n"
         << "date: " << date << "\n"
         << "whole run: " << text_of("%.0f", seconds) << " s on " << workers << " workers\n"
         << "ngspice: " << sessions << " sessions, " << text_of("%.0f", ngspice_seconds) << " s in all\n"
         << "cut: " << setup.out << "/cut.sp\n"
         << "geometries: " << geometries.size() << "\n"
         << "bounds: drain current within " << text_of("%g", 100 * setup.bounds.current_share) << " percent or "
         << text_of("%g", 1e9 * setup.bounds.current_floor) << " nA; the change of each terminal charge between consecutive random points within "
         << text_of("%g", 100 * setup.bounds.charge_share) << " percent of the full-swing gate charge\n";
    if (recording.file)
        text << "axes: recorded, from " << recording.file->source << " (" << recording.file->origin << "); one session a table sweeps them with "
             << "their mid-points, and a mid-point that misses " << text_of("%g", setup.target) << " of a bound fails the table\n";
    else
        text << "refinement: from the first grid, up to " << setup.rounds << " rounds, an interval is split when its mid-point misses "
             << text_of("%g", setup.target) << " of a bound\n";
    if (!recording.written.empty())
        text << "recorded axes: " << recording.written << "\n";
    text << "random points: " << setup.random_points << " a table (seed " << setup.seed << "), reversed points: " << setup.reversed_points << "\n\n";

    text << "GEOMETRIES (instance cards in the cut)\n";
    for (const auto& [geometry, count] : geometries)
        text << "  " << geometry.key() << " " << count << "\n";

    if (recording.file) {
        text << "\nTABLES (points are vgs x vds x vbs; time and memory of the one session, which swept the recorded grid, its mid-points and the "
                "check points)\n";
        for (const auto& work : works)
            text << "  " << work->name() << ": " << work->axes.vgs.size() << " x " << work->axes.vds.size() << " x " << work->axes.vbs.size() << " = "
                 << work->axes.points() << " points, session " << text_of("%.1f", work->session_seconds) << " s "
                 << text_of("%.0f", work->session_peak_mb) << " MB\n";

        text << "\nRECORDED AXES (largest mid-point error over bound; any interval that would split fails the table)\n";
        for (const auto& work : works) {
            const Fit& fit = *work->fit;
            text << "  " << work->name() << (fit.met() ? " met" : " MISSED") << ": " << text_of("%.3f", fit.worst);
            if (!fit.met())
                text << ", " << fit.splits << " intervals would split at " << fit.where;
            text << "\n";
        }
    } else {
        text << "\nTABLES (points are vgs x vds x vbs; time and memory of the final sweep session, then of all sessions)\n";
        for (const auto& work : works) {
            double peak = work->session_peak_mb;
            for (const Round& round : work->rounds)
                peak = std::max(peak, round.peak_mb);
            text << "  " << work->name() << ": " << work->axes.vgs.size() << " x " << work->axes.vds.size() << " x " << work->axes.vbs.size() << " = "
                 << work->axes.points() << " points, " << work->rounds.size() << " rounds (last mid-point ratio "
                 << text_of("%.3f", work->rounds.empty() ? 0.0 : work->rounds.back().worst) << "), final sweep "
                 << text_of("%.1f", work->session_seconds) << " s " << text_of("%.0f", work->session_peak_mb) << " MB, all sessions "
                 << text_of("%.1f", work->total_seconds()) << " s " << text_of("%.0f", peak) << " MB\n    by round, points and largest mid-point error over bound:";
            for (const Round& round : work->rounds)
                text << " " << round.points << "/" << text_of("%.3g", round.worst);
            text << "\n";
        }
    }

    text << "\nACCURACY AT RANDOM POINTS (error over bound; largest current error, then largest charge-change error)\n";
    for (const auto& work : works) {
        text << "  " << work->name() << (work->accuracy.met() ? " met" : " MISSED") << ", gate swing "
             << text_of("%.4g", work->result.gate_swing * 1e15) << " fC\n"
             << "    current " << worst_text(work->accuracy.current, false) << "\n"
             << "    charge " << worst_text(work->accuracy.charge, true) << "\n";
    }

    text << "\nQS AS MINUS THE SUM (largest |qg + qd + qs + qb| over each BSIM4 grid, as ngspice reports them, over the gate swing)\n";
    double largest = 0;
    for (const auto& work : works)
        if (!work->kind.bsim3) {
            double share = work->result.largest_sum / work->result.gate_swing;
            largest = std::max(largest, share);
            text << "  " << work->name() << ": " << text_of("%.3g", share) << "\n";
        }
    text << "  largest " << text_of("%.3g", largest) << "\n";

    text << "\nSYMMETRY (ngspice at negative vds against the exchanged lookup; current and absolute charges)\n";
    for (const auto& work : works)
        text << "  " << work->name() << (work->symmetry.met() ? " met" : " MISSED") << ": current " << worst_text(work->symmetry.current, false)
             << "; charge " << worst_text(work->symmetry.charge, false) << "\n";

    text << "\nCHARGE OVER SWING (ngspice transient: charge into each terminal over a gate ramp and a drain ramp, against the table)\n";
    for (const auto& work : works)
        text << "  " << work->name() << (work->ramps.met() ? " met" : " MISSED") << ": " << worst_text(work->ramps.charge, true) << "\n";

    text << "\nHAND CALCULATION (intrinsic gate charge from vgs = Vt to the supply at vds = vbs = 0 against Cox W L (vgs - Vt))\n";
    for (const auto& work : works)
        if (work->geometry == hand_geometry) {
            if (!work->hand) {
                text << "  " << work->name() << " MISSED: not run\n";
                continue;
            }
            const HandCheck& hand = *work->hand;
            text << "  " << work->name() << (hand.met() ? " met" : " MISSED") << ": toxe " << text_of("%.4g", hand.toxe * 1e9) << " nm, Cox "
                 << text_of("%.4g", hand.oxide * 1e3) << " fF/um2, W L " << text_of("%.4g", hand.w_um * hand.l_um) << " um2, overdrive "
                 << text_of("%.4f", hand.overdrive) << " V, hand " << text_of("%.4g", hand.hand * 1e15) << " fC, ngspice "
                 << text_of("%.4g", hand.simulated * 1e15) << " fC, ratio " << text_of("%.3f", hand.ratio) << " (within "
                 << text_of("%g", 100 * hand.tolerance) << " percent)\n";
        }

    size_t missed = std::count_if(works.begin(), works.end(), [](const auto& work) { return !work->met(); });
    text << "\nVERDICT: " << (missed ? std::to_string(missed) + " of " + std::to_string(works.size()) + " tables missed a check"
                                     : "every table met every check")
         << "\n";
    return text.str();
}

}  // namespace

int run_devices(const DevicesSetup& setup, const std::vector<std::string>& corner_names, const std::string& report_path, const std::string& command)
{
    auto start = std::chrono::steady_clock::now();
    std::time_t now = std::time(nullptr);
    char date[32];
    std::strftime(date, sizeof date, "%Y-%m-%d %H:%M UTC", std::gmtime(&now));

    if (setup.rounds < 1)
        throw Error("refinement needs at least one round");
    if (!setup.axes.empty() && !setup.record_axes.empty())
        throw Error("a run from recorded axes refines nothing, so it cannot record axes");
    ngspice::Paths paths = ngspice::kit_paths(setup.pdk_root, setup.macro);
    if (!std::filesystem::exists(paths.models))
        throw Error("model library " + paths.models + " not found");
    std::string spiceinit = ngspice::read_text(paths.spiceinit);
    std::string template_text = ngspice::read_text(setup.decks + "/device_sweep.sp");
    std::string cut_path = setup.out + "/cut.sp";
    auto geometries = list_geometries(ngspice::read_text(cut_path), cut_path);
    bool cut_has_hand = geometries.count(hand_geometry) > 0;
    if (!setup.only.empty()) {
        decltype(geometries) chosen;
        for (const auto& key : setup.only) {
            auto found = std::find_if(geometries.begin(), geometries.end(), [&](const auto& entry) { return entry.first.key() == key; });
            if (found == geometries.end())
                throw Error("geometry " + key + " is not in " + cut_path);
            chosen.insert(*found);
        }
        geometries = chosen;
    }
    int workers = setup.workers > 0 ? setup.workers : ngspice::worker_count(1.0);

    std::optional<AxesFile> recorded;
    if (!setup.axes.empty())
        recorded = read_recorded(ngspice::read_text(setup.axes), setup.axes);

    // WORK LIST
    std::vector<std::unique_ptr<Work>> works;
    for (const auto& name : corner_names) {
        const ngspice::Corner& corner = ngspice::corner(name);
        for (const auto& entry : geometries) {
            const Geometry& geometry = entry.first;
            auto work = std::make_unique<Work>();
            work->geometry = geometry;
            work->corner = &corner;
            work->folder = setup.out + "/" + corner.name + "/" + geometry.key();
            try {
                work->kind = family(geometry.model);
            } catch (const Error& error) {
                throw Error(work->name() + ": " + error.what());
            }
            if (recorded) {
                const RecordedAxes& block = recorded->find(geometry, corner);
                work->axes = block.axes;
                work->midpoints_swept = block.midpoints;
            } else {
                work->axes = initial_axes(corner.supply);
            }
            works.push_back(std::move(work));
        }
    }
    if (!cut_has_hand)
        throw Error(cut_path + " has no " + hand_geometry.key() + ", which the hand calculation needs");
    if (!geometries.count(hand_geometry))
        throw Error("the geometries asked for leave out " + hand_geometry.key() + ", which the hand calculation needs");

    // REFINEMENT ROUNDS
    for (int round = 0; !recorded && round < setup.rounds; ++round) {
        std::vector<Work*> pending;
        for (auto& work : works)
            if (!work->settled) {
                work->plan = SweepPlan();
                work->plan.axes = work->axes;
                work->plan.midpoints = true;
                pending.push_back(work.get());
            }
        if (pending.empty())
            break;
        run_sessions(pending, "round" + std::to_string(round), template_text, paths.models, spiceinit, workers, [&](Work& work) {
            work.refinement = refine(work.result.table, work.result.midpoints, work.result.gate_swing, setup.bounds, setup.target);
            work.result.midpoints = {};
        });
        for (Work* work : pending) {
            const Refinement& refinement = work->refinement;
            work->rounds.push_back({work->axes.points(), refinement.added, refinement.worst, work->session_seconds, work->session_peak_mb});
            remember(work->midpoints_swept, work->axes);
            if (refinement.added == 0)
                work->settled = true;
            else
                work->axes = refinement.axes;
        }
    }

    // FINAL SWEEPS WITH THE CHECK POINTS
    // From recorded axes this one session is also the round that must split nothing, so it sweeps the mid-points too.
    std::vector<Work*> all;
    for (auto& work : works) {
        Box box = sweep_box(work->corner->supply);
        work->random = random_points(box, swept_values(work->axes, work->midpoints_swept), setup.random_points, setup.seed);
        work->reversed = reversed_points(work->corner->supply, setup.reversed_points, setup.seed + 1);
        work->plan = SweepPlan();
        work->plan.axes = work->axes;
        work->plan.midpoints = recorded.has_value();
        work->plan.checks = work->random;
        work->plan.checks.insert(work->plan.checks.end(), work->reversed.begin(), work->reversed.end());
        work->plan.ramps = true;
        all.push_back(work.get());
    }

    // TABLES AND CHECKS
    run_sessions(all, recorded ? "recorded" : "final", template_text, paths.models, spiceinit, workers, [&](Work& work) {
        SweepResult& result = work.result;
        std::string path = table_path(setup.out, work.geometry, work.corner->name);
        if (recorded) {
            work.fit = check_fit(result.table, result.midpoints, result.gate_swing, setup.bounds, setup.target);
            result.midpoints = {};
        }
        if (work.fit && !work.fit->met()) {
            // Axes that no longer fit make no table, so none is left from an earlier run either
            std::filesystem::remove(path);
            work.table = result.table;
        } else {
            std::filesystem::create_directories(std::filesystem::path(path).parent_path());
            std::ofstream(path) << table_text(result.table);
            TableRequest request{work.geometry, work.corner->name, work.corner->supply, work.corner->temperature, result.ngspice};
            work.table = read_table(ngspice::read_text(path), path, request);
        }

        std::vector<Values> random(result.checks.begin(), result.checks.begin() + work.random.size());
        std::vector<Values> reversed(result.checks.begin() + work.random.size(), result.checks.end());
        work.accuracy = check_accuracy(work.table, work.random, random, result.gate_swing, setup.bounds);
        work.symmetry = check_symmetry(work.table, work.reversed, reversed, result.gate_swing, setup.bounds);
        work.ramps = check_ramps(work.table, result.gate_ramp, result.drain_ramp, result.gate_swing, setup.bounds);
        if (work.geometry == hand_geometry)
            work.hand = hand_check(result.swing, result.toxe, work.geometry, setup.hand_tolerance);
    });
    for (const auto& work : works)
        if (work->fit && !work->fit->met())
            std::cerr << "poram: devices: the recorded axes of " << work->name() << " no longer fit the models: " << work->fit->splits
                      << " intervals would split at " << work->fit->where << "\n";

    // RECORDED AXES FOR CI
    bool met = std::all_of(works.begin(), works.end(), [](const auto& work) { return work->met(); });
    Recording recording;
    recording.file = recorded ? &*recorded : nullptr;
    if (!setup.record_axes.empty() && !met) {
        recording.written = "not written to " + setup.record_axes + ", because a table missed a check";
    } else if (!setup.record_axes.empty()) {
        std::vector<RecordedAxes> blocks;
        for (const auto& work : works)
            blocks.push_back({work->geometry.key(), work->corner->name, work->corner->supply, work->axes, work->midpoints_swept});
        std::filesystem::path file(setup.record_axes);
        if (file.has_parent_path())
            std::filesystem::create_directories(file.parent_path());
        std::ofstream(setup.record_axes) << recorded_text(std::string(axes_origin) + " on " + date + " from the run: " + command, blocks);
        recording.written = "written to " + setup.record_axes;
    }

    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::string text = report(setup, works, geometries, command, date, seconds, workers, recording);
    std::filesystem::path report_file(report_path);
    if (report_file.has_parent_path())
        std::filesystem::create_directories(report_file.parent_path());
    std::ofstream(report_path) << text;
    std::cout << text;
    return met ? 0 : 1;
}

}  // namespace poram::devices
