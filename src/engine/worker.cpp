// ---------------------------------------------------------------------------
// worker.cpp
// Worker processes and the measurement job of one cell
// ---------------------------------------------------------------------------
#include "engine/worker.h"

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <optional>

#include <fmt/format.h>
#include <sys/wait.h>
#include <unistd.h>

#include "engine/cache.h"

namespace tact {

namespace fs = std::filesystem;

namespace {

void write_text(const fs::path& path, const std::string& text)
{
    std::ofstream out(path);
    out << text;
}

std::string read_text(const fs::path& path)
{
    std::ifstream in(path);
    if (!in) return {};
    return std::string(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
}

}  // namespace

// ---------------------------------------------------------------------------
// Process pool
// ---------------------------------------------------------------------------
std::vector<TaskResult> run_tasks(const std::vector<Task>& tasks, int workers, const std::string& run_root)
{
    if (workers < 1) throw std::runtime_error("at least one worker is needed");

    std::vector<size_t> order(tasks.size());
    for (size_t k = 0; k < tasks.size(); ++k) order[k] = k;
    std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return tasks[a].size > tasks[b].size; });

    std::vector<TaskResult> results(tasks.size());
    std::map<pid_t, std::pair<size_t, int>> running;   // pid -> task, slot
    std::vector<bool> slot_busy(workers, false);
    size_t next = 0, done = 0;
    std::cout.flush();
    std::cerr.flush();

    auto folder_of = [&](int slot) { return fs::absolute(fs::path(run_root) / fmt::format("worker-{}", slot)); };

    while (done < tasks.size()) {
        // start tasks on free slots
        while (next < tasks.size() && static_cast<int>(running.size()) < workers) {
            int slot = 0;
            while (slot_busy[slot]) ++slot;
            const fs::path folder = folder_of(slot);
            fs::remove_all(folder);
            fs::create_directories(folder);

            const size_t index = order[next++];
            const pid_t pid = fork();
            if (pid < 0) throw std::runtime_error("fork failed");
            if (pid == 0) {
                int status = 0;
                try {
                    write_text(folder / "result.json", tasks[index].work(folder.string()).dump(1));
                } catch (const std::exception& error) {
                    write_text(folder / "error.txt", error.what());
                    status = 1;
                }
                std::string log;
                for (const auto& line : Session::instance().log()) log += line + "\n";
                write_text(folder / "ngspice.log", log);
                std::fflush(nullptr);
                _exit(status);
            }
            slot_busy[slot] = true;
            running[pid] = {index, slot};
        }

        // collect one finished task
        int status = 0;
        const pid_t pid = waitpid(-1, &status, 0);
        if (pid < 0) throw std::runtime_error("waitpid failed");
        auto found = running.find(pid);
        if (found == running.end()) continue;
        const auto [index, slot] = found->second;
        running.erase(found);
        slot_busy[slot] = false;
        ++done;

        TaskResult& result = results[index];
        result.label = tasks[index].label;
        const fs::path folder = folder_of(slot);
        if (WIFEXITED(status) && WEXITSTATUS(status) == 0) {
            try {
                result.output = nlohmann::json::parse(read_text(folder / "result.json"));
                result.ok = true;
            } catch (const std::exception& error) {
                result.error = fmt::format("unreadable result in {}: {}", folder.string(), error.what());
            }
        } else {
            result.error = read_text(folder / "error.txt");
            if (result.error.empty())
                result.error = fmt::format("worker ended with status {} (log in {})", status, folder.string());
        }
        std::cerr << fmt::format("[{}/{}] {}: {}\n", done, tasks.size(), result.label,
                                 result.ok ? "done" : "FAILED");
    }
    return results;
}

// ---------------------------------------------------------------------------
// Measurement job
// ---------------------------------------------------------------------------
std::string probe_ngspice_version(const std::string& run_root)
{
    Task task;
    task.label = "ngspice version";
    task.work = [](const std::string& folder) {
        Session& session = Session::instance();
        session.start(folder);
        return nlohmann::json{{"version", session.version()}};
    };
    const TaskResult result = run_tasks({task}, 1, run_root).front();
    if (!result.ok) throw std::runtime_error("cannot read the ngspice version: " + result.error);
    return result.output.at("version").get<std::string>();
}

std::vector<std::string> circuit_file_digests(const HarnessSetup& setup)
{
    std::vector<std::string> digests = {file_digest(setup.shipped->path), model_tree_digest(setup.kit->models)};
    for (const auto& library : setup.kit->osdi) digests.push_back(file_digest(library));
    for (const auto& [name, subckt] : setup.netlists) digests.push_back(file_digest(subckt.path));
    return digests;
}

std::string measurement_key(const Job& job, const Harness& harness, const std::string& deck,
                            const Measurement& measurement)
{
    CacheInputs inputs;
    inputs.deck = deck;
    inputs.commands = harness.script(measurement.pin, measurement.edge, measurement.state);
    inputs.state = state_json(measurement.state, measurement.edge).dump();
    inputs.file_digests = job.file_digests;
    inputs.ngspice_version = job.ngspice_version;
    inputs.source_digest = measurement_source_digest();
    return cache_key(inputs);
}

nlohmann::json measure_job(const Job& job, const std::string& run_folder)
{
    const auto started = std::chrono::steady_clock::now();
    Harness harness(job.setup);
    std::string deck;
    for (const auto& line : harness.deck()) deck += line + "\n";
    write_text(fs::path(run_folder) / "harness.sp", deck);

    // cached records first, so that a warm job starts no simulator
    const auto& plan = job.measurements;
    if (plan.empty()) throw std::runtime_error(job.label + ": no measurement planned");
    std::vector<std::optional<Record>> records(plan.size());
    std::vector<std::string> keys(plan.size());
    std::optional<Cache> cache;
    int hits = 0;
    if (!job.cache_folder.empty()) {
        cache.emplace(job.cache_folder);
        for (size_t k = 0; k < plan.size(); ++k) {
            keys[k] = measurement_key(job, harness, deck, plan[k]);
            records[k] = cache->find(keys[k]);
            if (records[k]) ++hits;
        }
    }

    Session& session = Session::instance();
    std::string version = job.ngspice_version;
    if (hits < static_cast<int>(plan.size())) {
        session.start(run_folder);
        version = session.version();
        if (cache && version != job.ngspice_version)
            throw std::runtime_error("ngspice reports version '" + version + "', not the probed '" +
                                     job.ngspice_version + "'");
        harness.load(session);
        for (size_t k = 0; k < plan.size(); ++k) {
            if (records[k]) continue;
            records[k] = harness.measure(session, plan[k].pin, plan[k].edge, plan[k].state);
            if (cache) cache->store(keys[k], *records[k]);
        }
    }

    std::vector<Record> out;
    for (const auto& record : records) out.push_back(*record);
    return {{"records", out},
            {"model_loads", session.model_loads()},
            {"transients", session.transients()},
            {"operating_points", session.operating_points()},
            {"cache_hits", hits},
            {"seconds", std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count()},
            {"ngspice", version}};
}

JobResult job_result(const TaskResult& task)
{
    JobResult result;
    if (!task.ok) {
        result.error = task.error;
        return result;
    }
    try {
        result.records = task.output.at("records").get<std::vector<Record>>();
        result.model_loads = task.output.at("model_loads").get<int>();
        result.transients = task.output.at("transients").get<int>();
        result.operating_points = task.output.at("operating_points").get<int>();
        result.cache_hits = task.output.at("cache_hits").get<int>();
        result.seconds = task.output.at("seconds").get<double>();
        result.ngspice_version = task.output.at("ngspice").get<std::string>();
        result.ok = true;
    } catch (const std::exception& error) {
        result.error = fmt::format("{}: unreadable job result: {}", task.label, error.what());
    }
    return result;
}

}  // namespace tact
