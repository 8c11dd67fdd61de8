// ---------------------------------------------------------------------------
// waveform.cpp
// Crossings and charge windows on sampled waveforms
// ---------------------------------------------------------------------------
#include "measure/waveform.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

namespace tact {

namespace {

// ---------------------------------------------------------------------------
// Interpolation
// ---------------------------------------------------------------------------
// Index k of the interval [time[k], time[k+1]] that holds t, for t inside
// the record. The last point maps to the last interval.
std::size_t interval_of(const std::vector<double>& time, double t)
{
    auto above = std::upper_bound(time.begin(), time.end(), t);
    std::size_t k = static_cast<std::size_t>(above - time.begin());
    if (k > 0) --k;
    return std::min(k, time.size() - 2);
}

double interpolate(const Samples& samples, std::size_t k, double t)
{
    double t0 = samples.time[k];
    double t1 = samples.time[k + 1];
    double v0 = samples.value[k];
    double v1 = samples.value[k + 1];
    return v0 + (t - t0) / (t1 - t0) * (v1 - v0);
}

std::string volts(double v) { return fmt::format("{:.4g} V", v); }
std::string seconds(double t) { return fmt::format("{:.6g} s", t); }

template <typename Compute>
double labelled(const std::string& label, Compute&& compute)
{
    try {
        return compute();
    } catch (const MeasureError& error) {
        throw MeasureError(label + ": " + error.what());
    }
}

void check_percentage(double pct, const char* attribute, Edge edge)
{
    if (!(std::isfinite(pct) && pct > 0 && pct < 100))
        throw MeasureError(fmt::format("{}_{} is {}, expected a percentage between 0 and 100",
                                       attribute, edge_name(edge), pct));
}

}  // namespace

// ---------------------------------------------------------------------------
// Samples
// ---------------------------------------------------------------------------
void check_samples(const Samples& samples, const std::string& name)
{
    if (samples.time.size() != samples.value.size())
        throw MeasureError(fmt::format("{}: {} time points but {} values", name,
                                       samples.time.size(), samples.value.size()));
    if (samples.time.size() < 2)
        throw MeasureError(fmt::format("{}: needs at least 2 points, has {}", name,
                                       samples.time.size()));

    for (std::size_t k = 0; k < samples.time.size(); ++k) {
        if (!std::isfinite(samples.time[k]) || !std::isfinite(samples.value[k]))
            throw MeasureError(fmt::format("{}: point {} is not finite (t = {}, value = {})", name,
                                           k, samples.time[k], samples.value[k]));
        if (k > 0 && !(samples.time[k] > samples.time[k - 1]))
            throw MeasureError(fmt::format("{}: time does not increase at point {} ({} after {})",
                                           name, k, seconds(samples.time[k]),
                                           seconds(samples.time[k - 1])));
    }
}

double value_at(const Samples& samples, double t)
{
    check_samples(samples, "waveform");
    if (!(t >= samples.time.front() && t <= samples.time.back()))
        throw MeasureError(fmt::format("waveform: time {} is outside the record [{}, {}]",
                                       seconds(t), seconds(samples.time.front()),
                                       seconds(samples.time.back())));
    return interpolate(samples, interval_of(samples.time, t), t);
}

// ---------------------------------------------------------------------------
// Crossing
// ---------------------------------------------------------------------------
double crossing(const Samples& samples, double level, Edge edge, double after)
{
    check_samples(samples, "waveform");
    if (!std::isfinite(level) || !std::isfinite(after))
        throw MeasureError(fmt::format("waveform: crossing asked for level {} after {}",
                                       level, after));

    const char* sense = edge == Edge::Rise ? "rising" : "falling";
    auto none = [&] {
        return MeasureError(fmt::format("waveform has no {} crossing of {} after {}", sense,
                                        volts(level), seconds(after)));
    };
    if (after >= samples.time.back()) throw none();

    // first segment starts at the bound itself
    double a  = samples.time.front();
    double va = samples.value.front();
    std::size_t next = 1;
    if (after > a) {
        std::size_t k = interval_of(samples.time, after);
        a    = after;
        va   = interpolate(samples, k, after);
        next = k + 1;
    }

    for (std::size_t j = next; j < samples.time.size(); ++j) {
        double b  = samples.time[j];
        double vb = samples.value[j];
        bool crossed = edge == Edge::Rise ? (va < level && vb >= level)
                                          : (va > level && vb <= level);
        if (crossed) return a + (level - va) / (vb - va) * (b - a);
        a  = b;
        va = vb;
    }
    throw none();
}

// ---------------------------------------------------------------------------
// Charge
// ---------------------------------------------------------------------------
double charge(const Samples& current, double t0, double t1)
{
    check_samples(current, "current");
    const double front = current.time.front();
    const double back  = current.time.back();
    if (!(t0 < t1) || !(t0 >= front) || !(t1 <= back))
        throw MeasureError(fmt::format("current: window [{}, {}] is not an interval inside the "
                                       "record [{}, {}]", seconds(t0), seconds(t1),
                                       seconds(front), seconds(back)));

    const std::size_t k0 = interval_of(current.time, t0);
    const std::size_t k1 = interval_of(current.time, t1);
    const double i0 = interpolate(current, k0, t0);
    const double i1 = interpolate(current, k1, t1);
    if (k0 == k1) return 0.5 * (i0 + i1) * (t1 - t0);

    // partial interval, whole intervals, partial interval
    double q = 0.5 * (i0 + current.value[k0 + 1]) * (current.time[k0 + 1] - t0);
    for (std::size_t k = k0 + 1; k < k1; ++k)
        q += 0.5 * (current.value[k] + current.value[k + 1])
           * (current.time[k + 1] - current.time[k]);
    q += 0.5 * (current.value[k1] + i1) * (t1 - current.time[k1]);
    return q;
}

// ---------------------------------------------------------------------------
// Integration windows
// ---------------------------------------------------------------------------
Windows measure_windows(const Samples& pin, const Samples& current, double t_start,
                        Edge edge, const Thresholds& thresholds, double vdd)
{
    const std::string where = fmt::format("{} edge", edge_name(edge));
    const bool rise = edge == Edge::Rise;

    // inputs
    check_samples(pin, where + ", pin voltage");
    check_samples(current, where + ", sense current");
    if (!(std::isfinite(vdd) && vdd > 0))
        throw MeasureError(fmt::format("{}: supply of {} V", where, vdd));
    check_percentage(thresholds.input(edge), "input_threshold_pct", edge);
    check_percentage(thresholds.slew_lower(edge), "slew_lower_threshold_pct", edge);
    check_percentage(thresholds.slew_upper(edge), "slew_upper_threshold_pct", edge);
    if (!(thresholds.slew_lower(edge) < thresholds.slew_upper(edge)))
        throw MeasureError(fmt::format("{}: slew lower threshold {} % is not below upper {} %",
                                       where, thresholds.slew_lower(edge),
                                       thresholds.slew_upper(edge)));

    const double v_input = thresholds.input(edge) / 100 * vdd;
    const double v_lower = thresholds.slew_lower(edge) / 100 * vdd;
    const double v_upper = thresholds.slew_upper(edge) / 100 * vdd;

    // measured direction
    Windows w;
    w.t_start = t_start;
    w.v_start = labelled(where + ", edge start", [&] { return value_at(pin, t_start); });

    const double step = pin.value.back() - w.v_start;
    if (std::abs(step) < 0.5 * vdd)
        throw MeasureError(fmt::format("{}: pin moved {} from the edge start, under half of vdd "
                                       "({}), so the edge did not complete",
                                       where, volts(step), volts(vdd)));
    w.direction = step > 0 ? 1 : -1;
    if (w.direction != (rise ? 1 : -1))
        throw MeasureError(fmt::format("{}: pin stepped {} by {}", where,
                                       step > 0 ? "up" : "down", volts(std::abs(step))));

    // Every threshold must lie ahead of the pin at the edge start, otherwise a
    // crossing after t_start would belong to a later excursion.
    const double nearest = rise ? std::min(v_input, v_lower) : std::max(v_input, v_upper);
    if (rise ? !(w.v_start < nearest) : !(w.v_start > nearest))
        throw MeasureError(fmt::format("{}: pin is at {} at the edge start, already past the "
                                       "{} threshold", where, volts(w.v_start), volts(nearest)));

    // crossings
    w.v_threshold = v_input;
    w.t_threshold = labelled(where + ", input threshold",
                             [&] { return crossing(pin, v_input, edge, t_start); });
    if (rise) {
        w.t_lower = labelled(where + ", slew lower threshold",
                             [&] { return crossing(pin, v_lower, edge, t_start); });
        w.t_upper = labelled(where + ", slew upper threshold",
                             [&] { return crossing(pin, v_upper, edge, w.t_lower); });
    } else {
        w.t_upper = labelled(where + ", slew upper threshold",
                             [&] { return crossing(pin, v_upper, edge, t_start); });
        w.t_lower = labelled(where + ", slew lower threshold",
                             [&] { return crossing(pin, v_lower, edge, w.t_upper); });
    }

    // charges and capacitances
    const double t_first  = rise ? w.t_lower : w.t_upper;
    const double t_second = rise ? w.t_upper : w.t_lower;
    const double dv_slew  = rise ? v_upper - v_lower : v_lower - v_upper;
    w.q_delay = labelled(where + ", delay window",
                         [&] { return charge(current, w.t_start, w.t_threshold); });
    w.q_slew  = labelled(where + ", slew window",
                         [&] { return charge(current, t_first, t_second); });

    // time points inside the windows
    const double t_last = std::max(w.t_threshold, t_second);
    for (double t : current.time) w.points += t >= w.t_start && t <= t_last;
    if (w.points == 0)
        throw MeasureError(fmt::format("{}: no accepted time point from the edge start at {:.4g} s to the last "
                                       "window edge at {:.4g} s", where, w.t_start, t_last));

    w.c_delay = w.q_delay / (w.v_threshold - w.v_start);
    w.c_slew  = w.q_slew / dv_slew;

    if (!(std::isfinite(w.c_delay) && w.c_delay > 0))
        throw MeasureError(fmt::format("{}: C_delay is {} F from {} C over {}, expected positive",
                                       where, w.c_delay, w.q_delay,
                                       volts(w.v_threshold - w.v_start)));
    if (!(std::isfinite(w.c_slew) && w.c_slew > 0))
        throw MeasureError(fmt::format("{}: C_slew is {} F from {} C over {}, expected positive",
                                       where, w.c_slew, w.q_slew, volts(dv_slew)));
    return w;
}

}  // namespace tact
