// ---------------------------------------------------------------------------
// session.h
// libngspice session with streamed transient data
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "measure/waveform.h"

namespace tact {

struct SimulatorError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Vectors of one transient, keyed by ngspice's lower-case vector name
// (node voltages by node name, source currents as "vname#branch")
struct Transient {
    std::vector<double> time;
    std::map<std::string, std::vector<double>> vectors;

    Samples samples(const std::string& vector) const;
};

// A line of ngspice output (with its "stdout " or "stderr " prefix) that
// reports a failure
bool is_error_line(const std::string& line);

// libngspice keeps one global state per process, so a process holds exactly
// one Session, and workers are separate processes.
class Session {
public:
    static Session& instance();

    // Start ngspice in the run folder. HOME is pointed at the run folder too,
    // because libngspice reads .spiceinit from both.
    void start(const std::string& run_folder);

    void command(const std::string& text);
    void load_circuit(const std::vector<std::string>& lines);
    Transient transient(double step, double stop, double max_step);

    // DC operating point, every saved vector by its lower-case name
    std::map<std::string, double> operating_point();
    static std::string transient_command(double step, double stop, double max_step);
    std::string version();

    int model_loads() const { return model_loads_; }
    int transients() const { return transients_; }
    int operating_points() const { return operating_points_; }
    const std::vector<std::string>& log() const { return log_; }

    // callbacks
    void on_output(const std::string& line);
    void on_init(const std::vector<std::string>& names);
    void on_data(const std::vector<double>& values);
    void on_exit(int status);

private:
    Session() = default;
    void check_errors(const std::string& what, size_t first_line);

    bool started_ = false;
    int model_loads_ = 0;
    int transients_ = 0;
    int operating_points_ = 0;
    std::vector<std::string> log_;
    std::vector<std::string> errors_;
    std::vector<std::string> stream_names_;
    Transient stream_;
    bool exited_ = false;
};

}  // namespace tact
