// ---------------------------------------------------------------------------
// reference.cpp
// Driver with a linear load for the independent check
// ---------------------------------------------------------------------------
#include "engine/reference.h"
#include "engine/models.h"

#include <cmath>
#include <sstream>

#include <fmt/format.h>

namespace tact {

Reference::Reference(const HarnessSetup& setup, const std::string& template_path, const HarnessTiming& harness_timing)
    : setup_(setup)
{
    const Kit& kit = *setup_.kit;
    const std::string text = read_text_file(template_path);
    const auto values = read_deck_params(text, template_path);
    edge_start_ = deck_param(values, "tact_edge_start", template_path);
    ramp_ = deck_param(values, "tact_ramp", template_path);
    stop_ = deck_param(values, "tact_stop", template_path);
    step_ = deck_param(values, "tact_step", template_path);
    max_step_ = deck_param(values, "tact_max_step", template_path);

    // the reference must see the harness's own driver edge
    if (std::fabs(edge_start_ - harness_timing.edge_start) > 1e-15 || std::fabs(ramp_ - harness_timing.ramp) > 1e-15)
        throw std::runtime_error(template_path + ": edge start or ramp differs from the harness");

    auto found = setup_.netlists.find(kit.driver_cell);
    if (found == setup_.netlists.end()) throw std::runtime_error("no netlist prepared for " + kit.driver_cell);
    const Subckt& driver = found->second;

    std::string instance = "xdriver";
    for (const auto& port : driver.ports) {
        auto supply = kit.supplies.find(port);
        if (supply != kit.supplies.end())
            instance += " " + supply->second;
        else if (port == kit.driver_input)
            instance += " drive_in";
        else if (port == kit.driver_output)
            instance += " drive_out";
        else
            throw std::runtime_error(fmt::format("{}: port {} of {} has no connection", driver.path, port,
                                                 kit.driver_cell));
    }
    instance += " " + kit.driver_cell;

    std::string filled = text;
    filled = fill_placeholder(filled, "temperature", spice_value(setup_.corner->temperature));
    filled = fill_placeholder(filled, "models", model_section(kit.models, setup_.corner->section));
    filled = fill_placeholder(filled, "netlists", fmt::format(".include \"{}\"", driver.path));
    filled = fill_placeholder(filled, "vdd", spice_value(setup_.corner->vdd));
    filled = fill_placeholder(filled, "driver", instance);

    deck_.push_back(fmt::format("* TACT reference {} {} {}", kit.name, kit.driver_cell, setup_.corner->name));
    std::istringstream lines(filled);
    std::string line;
    while (std::getline(lines, line)) deck_.push_back(line);
}

void Reference::load(Session& session) const
{
    for (const auto& library : setup_.kit->osdi) session.command("osdi " + library);
    session.load_circuit(deck_);
}

double Reference::delay(Session& session, Edge pin_edge, double capacitance) const
{
    if (!(capacitance > 0)) throw std::runtime_error("reference capacitance must be positive");
    const double vdd = setup_.corner->vdd;
    const double from = pin_edge == Edge::Rise ? vdd : 0.0;
    session.command(fmt::format("alter cref = {}", spice_value(capacitance)));
    session.command(fmt::format("alter @vdrive[pwl] = [ 0 {} {} {} {} {} ]", spice_value(from),
                                spice_value(edge_start_), spice_value(from), spice_value(edge_start_ + ramp_),
                                spice_value(vdd - from)));
    return evaluate(session.transient(step_, stop_, max_step_), pin_edge);
}

double Reference::evaluate(const Transient& run, Edge pin_edge) const
{
    const Thresholds& thresholds = setup_.shipped->thresholds;
    const double vdd = setup_.corner->vdd;
    const Edge driver_edge = pin_edge == Edge::Rise ? Edge::Fall : Edge::Rise;
    const double t_in = crossing(run.samples("drive_in"), thresholds.input(driver_edge) / 100 * vdd, driver_edge, 0.0);
    const Samples out = run.samples("drive_out");
    const double t_out = crossing(out, thresholds.output(pin_edge) / 100 * vdd, pin_edge, edge_start_);
    const double target = pin_edge == Edge::Rise ? vdd : 0.0;
    if (std::fabs(out.value.back() - target) > 0.02 * vdd)
        throw std::runtime_error(fmt::format("reference output ends at {:.4g} V, not at its rail", out.value.back()));
    return t_out - t_in;
}

}  // namespace tact
