// ---------------------------------------------------------------------------
// worker.h
// Worker processes and the measurement job of one cell
// ---------------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "engine/harness.h"
#include "measure/record.h"

namespace tact {

// ---------------------------------------------------------------------------
// Process pool
// ---------------------------------------------------------------------------
struct Task {
    std::string label;
    size_t size = 1;   // larger tasks start first
    std::function<nlohmann::json(const std::string& run_folder)> work;
};

struct TaskResult {
    std::string label;
    bool ok = false;
    std::string error;
    nlohmann::json output;
};

// Fork up to `workers` processes, each in its own run folder under run_root,
// and collect the results in task order. A task runs in a fresh process,
// because libngspice holds one global state per process.
std::vector<TaskResult> run_tasks(const std::vector<Task>& tasks, int workers, const std::string& run_root);

// ---------------------------------------------------------------------------
// Measurement of one cell at one corner
// ---------------------------------------------------------------------------
struct Measurement {
    std::string pin;
    Edge edge = Edge::Rise;
    PinState state;
};

struct Job {
    HarnessSetup setup;
    std::vector<Measurement> measurements;
    std::string label;

    // cache, left empty for runs that must simulate (the independent check)
    std::string cache_folder;
    std::string ngspice_version;
    std::vector<std::string> file_digests;   // shipped Liberty, models, netlists and OSDI files
};

// ngspice version string, read in a short-lived worker process
std::string probe_ngspice_version(const std::string& run_root);

// digests of every file that shapes a job's records: the shipped Liberty
// (thresholds and functions) and every file that the circuit reads
std::vector<std::string> circuit_file_digests(const HarnessSetup& setup);

// cache key of one measurement: the deck, its script, the state with its
// expected outputs and class, the file digests, ngspice and the sources
std::string measurement_key(const Job& job, const Harness& harness, const std::string& deck,
                            const Measurement& measurement);

struct JobResult {
    bool ok = false;
    std::string error;
    std::vector<Record> records;
    int model_loads = 0;
    int transients  = 0;
    int operating_points = 0;
    int cache_hits  = 0;
    double seconds  = 0;
    std::string ngspice_version;
};

nlohmann::json measure_job(const Job& job, const std::string& run_folder);
JobResult job_result(const TaskResult& task);

}  // namespace tact
