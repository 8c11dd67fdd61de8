// ---------------------------------------------------------------------------
// session.cpp
// libngspice session with streamed transient data
// ---------------------------------------------------------------------------
#include "engine/session.h"
#include "engine/text.h"

#include <ngspice/sharedspice.h>

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <cstring>
#include <memory>

#include <fmt/format.h>
#include <unistd.h>

namespace tact {

// ---------------------------------------------------------------------------
// Callbacks
// ---------------------------------------------------------------------------
namespace {

int send_char(char* text, int, void* user)
{
    static_cast<Session*>(user)->on_output(text ? text : "");
    return 0;
}

int send_status(char*, int, void*) { return 0; }

int controlled_exit(int status, NG_BOOL, NG_BOOL, int, void* user)
{
    static_cast<Session*>(user)->on_exit(status);
    return 0;
}

int send_data(pvecvaluesall all, int, int, void* user)
{
    std::vector<double> values(all->veccount);
    for (int k = 0; k < all->veccount; ++k) values[k] = all->vecsa[k]->creal;
    static_cast<Session*>(user)->on_data(values);
    return 0;
}

int send_init(pvecinfoall info, int, void* user)
{
    std::vector<std::string> names;
    for (int k = 0; k < info->veccount; ++k) names.emplace_back(info->vecs[k]->vecname);
    static_cast<Session*>(user)->on_init(names);
    return 0;
}

int background_running(NG_BOOL, int, void*) { return 0; }

}  // namespace

bool is_error_line(const std::string& line)
{
    const std::string text = lower(line);
    if (text.rfind("stderr", 0) == 0) {
        return text.find("error") != std::string::npos
            || text.find("too small") != std::string::npos
            || text.find("aborted") != std::string::npos
            || text.find("no such command") != std::string::npos
            || text.find("unknown") != std::string::npos
            || text.find("could not") != std::string::npos
            || text.find("cannot") != std::string::npos;
    }
    return text.rfind("stdout error", 0) == 0;
}

// ---------------------------------------------------------------------------
// Transient
// ---------------------------------------------------------------------------
Samples Transient::samples(const std::string& vector) const
{
    auto found = vectors.find(vector);
    if (found == vectors.end()) {
        std::string names;
        for (const auto& entry : vectors) names += " " + entry.first;
        throw SimulatorError(fmt::format("vector '{}' was not streamed (have:{})", vector, names));
    }
    return Samples{time, found->second};
}

// ---------------------------------------------------------------------------
// Session
// ---------------------------------------------------------------------------
Session& Session::instance()
{
    static Session session;
    return session;
}

void Session::start(const std::string& run_folder)
{
    if (started_) throw SimulatorError("ngspice was started twice in one process");
    if (chdir(run_folder.c_str()) != 0) throw SimulatorError("cannot enter run folder " + run_folder);
    setenv("HOME", run_folder.c_str(), 1);

    if (ngSpice_Init(send_char, send_status, controlled_exit, send_data, send_init,
                     background_running, this) != 0)
        throw SimulatorError("ngSpice_Init failed");
    started_ = true;
    check_errors("ngspice start", 0);

    // ngspice sizes its OpenMP team from its own num_threads variable (2 unless
    // set) at every circuit setup and ignores OMP_NUM_THREADS. Set it before any
    // circuit is loaded, because the parallel work is done by worker processes.
    command("set num_threads=1");
}

void Session::on_output(const std::string& line)
{
    log_.push_back(line);
    if (is_error_line(line)) errors_.push_back(line);
}

void Session::on_init(const std::vector<std::string>& names)
{
    stream_names_.clear();
    for (const auto& name : names) stream_names_.push_back(lower(name));
    stream_ = Transient{};
    for (const auto& name : stream_names_)
        if (name != "time") stream_.vectors[name];
}

void Session::on_data(const std::vector<double>& values)
{
    for (size_t k = 0; k < values.size() && k < stream_names_.size(); ++k) {
        if (stream_names_[k] == "time")
            stream_.time.push_back(values[k]);
        else
            stream_.vectors[stream_names_[k]].push_back(values[k]);
    }
}

void Session::on_exit(int status)
{
    exited_ = true;
    errors_.push_back(fmt::format("ngspice asked to exit with status {}", status));
}

void Session::check_errors(const std::string& what, size_t first_line)
{
    if (errors_.empty() && !exited_) return;
    std::string message = fmt::format("ngspice failed in {}:", what);
    for (const auto& line : errors_) message += "\n  " + line;
    size_t shown = 0;
    for (size_t k = first_line; k < log_.size() && shown < 20; ++k, ++shown)
        message += "\n  | " + log_[k];
    errors_.clear();
    throw SimulatorError(message);
}

void Session::command(const std::string& text)
{
    if (!started_) throw SimulatorError("ngspice is not started");
    const size_t first = log_.size();
    std::vector<char> buffer(text.begin(), text.end());
    buffer.push_back('\0');
    const int status = ngSpice_Command(buffer.data());
    if (status != 0) errors_.push_back(fmt::format("command returned {}", status));
    check_errors("'" + text + "'", first);
}

void Session::load_circuit(const std::vector<std::string>& lines)
{
    if (!started_) throw SimulatorError("ngspice is not started");
    const size_t first = log_.size();
    std::vector<std::unique_ptr<char[]>> storage;
    std::vector<char*> pointers;
    for (const auto& line : lines) {
        storage.emplace_back(new char[line.size() + 1]);
        std::memcpy(storage.back().get(), line.c_str(), line.size() + 1);
        pointers.push_back(storage.back().get());
    }
    pointers.push_back(nullptr);
    const int status = ngSpice_Circ(pointers.data());
    if (status != 0) errors_.push_back(fmt::format("circuit load returned {}", status));
    check_errors("circuit load", first);
    ++model_loads_;
}

Transient Session::transient(double step, double stop, double max_step)
{
    stream_ = Transient{};
    stream_names_.clear();
    command(transient_command(step, stop, max_step));
    ++transients_;

    // Drop the finished plot, because every run otherwise keeps its vectors
    command("destroy all");

    if (stream_.time.size() < 2) throw SimulatorError("transient streamed no time points");
    if (stream_.time.back() < stop * (1 - 1e-9))
        throw SimulatorError(fmt::format("transient stopped at {:.4g} s of {:.4g} s",
                                         stream_.time.back(), stop));
    for (const auto& entry : stream_.vectors)
        if (entry.second.size() != stream_.time.size())
            throw SimulatorError("streamed vector " + entry.first + " has a length unlike time");
    return stream_;
}

std::map<std::string, double> Session::operating_point()
{
    stream_ = Transient{};
    stream_names_.clear();
    command("op");
    ++operating_points_;
    command("destroy all");

    std::map<std::string, double> values;
    for (const auto& [name, points] : stream_.vectors) {
        if (points.size() != 1)
            throw SimulatorError(fmt::format("operating point streamed {} values of {}", points.size(), name));
        values[name] = points.front();
    }
    if (values.empty()) throw SimulatorError("operating point streamed no vector");
    return values;
}

std::string Session::transient_command(double step, double stop, double max_step)
{
    return fmt::format("tran {:.6g} {:.6g} 0 {:.6g}", step, stop, max_step);
}

std::string Session::version()
{
    const size_t first = log_.size();
    command("version -s");
    for (size_t k = first; k < log_.size(); ++k)
        if (log_[k].find("ngspice-") != std::string::npos) {
            std::string line = log_[k];
            if (line.rfind("stdout ", 0) == 0) line = line.substr(7);
            return line;
        }
    throw SimulatorError("ngspice printed no version");
}

}  // namespace tact
