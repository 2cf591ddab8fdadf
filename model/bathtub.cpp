#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "model.h"

namespace {

using kahlevel::Codes;
using kahlevel::LevelTable;
using kahlevel::Link;
using kahlevel::Params;

const char *USAGE =
    "usage: kahlevel_bathtub --params FILE --codes FILE [--symbols FILE] [--step-ps PS] [--table FILE]\n"
    "Symbol error rate across each PAM4 eye against the sampling phase, from the model's far-pad waveform\n"
    "with the params' random jitter on every crossing and voltage noise. The pattern repeats PRBS7 unless\n"
    "--symbols gives another (one level 0 to 3 a line), and the thresholds and sampling instant are those\n"
    "of PRBS7 at the model's eye measurement in either case.\n";

const char *EYE_NAMES[3] = {"lower", "middle", "upper"};
const double PHASE_FIRST_UI = -0.5, PHASE_LAST_UI = 1.5;
const double SHIFT_SPAN = 10.0, SHIFT_CELL = 0.02;      // dominant crossing shift, in units of rj
const double TARGETS[2] = {1e-12, 1e-6};

double q_function(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

struct Transition {
    double time_ps, step_v;
};

// ERROR RATE OF ONE SAMPLE
// The crossing that can move the sample most within 10 rj is shifted over a grid
// of its own Gaussian jitter. The other crossings' jitter enters through their
// slopes, with the voltage noise, as one Gaussian of rms rest_v. Choosing by the
// local slope would miss a crossing that has just ended, whose jitter still reaches.
struct Sampler {
    const Link &link;
    double rj_ps, noise_v, grid_ps;
    std::vector<double> shifts, weights;

    Sampler(const Link &link, double rj_ps, double noise_v, double grid_ps)
        : link(link), rj_ps(rj_ps), noise_v(noise_v), grid_ps(grid_ps) {
        int cells = static_cast<int>(std::lround(2.0 * SHIFT_SPAN / SHIFT_CELL));
        for (int i = 0; i < cells; ++i) {
            double low = -SHIFT_SPAN + i * SHIFT_CELL, high = low + SHIFT_CELL;
            shifts.push_back(0.5 * (low + high));
            weights.push_back(q_function(low) - q_function(high));
        }
    }

    double slope(double t_ps) const {
        return (link.far_step(t_ps + 0.5 * grid_ps) - link.far_step(t_ps - 0.5 * grid_ps)) / grid_ps;
    }

    // Probability, for each threshold, that the sample lies on the wrong side of it.
    std::array<double, 3> errors(double t_ps, double volts, const std::vector<Transition> &near,
                                 const std::array<double, 3> &thresholds, int level) const {
        size_t dominant = near.size();
        double largest = 0.0, reach = SHIFT_SPAN * rj_ps;
        for (size_t n = 0; n < near.size(); ++n) {
            double age = t_ps - near[n].time_ps;
            double swing = std::fabs(near[n].step_v * (link.far_step(age + reach) - link.far_step(age - reach)));
            if (swing > largest)
                largest = swing, dominant = n;
        }
        double slopes_squared = 0.0;
        for (size_t n = 0; n < near.size(); ++n)
            if (n != dominant)
                slopes_squared += std::pow(near[n].step_v * slope(t_ps - near[n].time_ps), 2);

        double rest_v = std::sqrt(noise_v * noise_v + rj_ps * rj_ps * slopes_squared);
        std::vector<double> shifted(1, volts);
        if (dominant < near.size() && rj_ps > 0.0) {
            const Transition &crossing = near[dominant];
            double nominal = link.far_step(t_ps - crossing.time_ps);
            shifted.resize(shifts.size());
            for (size_t i = 0; i < shifts.size(); ++i)
                shifted[i] = volts + crossing.step_v * (link.far_step(t_ps - crossing.time_ps - rj_ps * shifts[i]) -
                                                        nominal);
        }
        auto [low, high] = std::minmax_element(shifted.begin(), shifted.end());

        std::array<double, 3> result{};
        for (int eye = 0; eye < 3; ++eye) {
            double side = level > eye ? 1.0 : -1.0;
            double nearest = side > 0 ? *low - thresholds[eye] : thresholds[eye] - *high;
            if (nearest > 40.0 * rest_v)
                continue;
            auto wrong = [&](double margin) {
                if (rest_v > 0.0)
                    return q_function(margin / rest_v);
                return margin < 0.0 ? 1.0 : margin == 0.0 ? 0.5 : 0.0;
            };
            if (shifted.size() == 1) {
                result[eye] = wrong(side * (volts - thresholds[eye]));
                continue;
            }
            double sum = 0.0;
            for (size_t i = 0; i < shifted.size(); ++i)
                sum += weights[i] * wrong(side * (shifted[i] - thresholds[eye]));
            result[eye] = sum;
        }
        return result;
    }
};

// EYE WIDTH
// Walks out from the sampling instant to where the rate reaches the target, and
// interpolates log10 of the rate between phases. Zero when the rate at the
// sampling instant is already at the target, and NaN when the rate stays under it
// to the end of the scan.
double width_ps(const std::vector<double> &phases, const std::vector<double> &rate, size_t centre, double target) {
    auto log_rate = [&](size_t p) { return std::log10(std::max(rate[p], 1e-300)); };
    double goal = std::log10(target);
    if (log_rate(centre) >= goal)
        return 0.0;
    auto edge = [&](int direction) -> double {
        size_t p = centre;
        while (true) {
            if ((direction < 0 && p == 0) || (direction > 0 && p + 1 == phases.size()))
                return NAN;
            size_t next = p + direction;
            if (log_rate(next) >= goal) {
                double fraction = (goal - log_rate(p)) / (log_rate(next) - log_rate(p));
                return phases[p] + fraction * (phases[next] - phases[p]);
            }
            p = next;
        }
    };
    return edge(+1) - edge(-1);
}

}  // namespace

int main(int argc, char **argv) {
    std::map<std::string, std::string> options;
    for (int k = 1; k < argc; k += 2) {
        std::string name = argv[k];
        if (name.compare(0, 2, "--") != 0 || k + 1 >= argc) {
            std::fputs(USAGE, stderr);
            return 2;
        }
        options[name.substr(2)] = argv[k + 1];
    }
    for (const char *required : {"params", "codes"})
        if (!options.count(required)) {
            std::fprintf(stderr, "kahlevel_bathtub: --%s is required\n%s", required, USAGE);
            return 2;
        }
    for (const auto &option : options)
        if (option.first != "params" && option.first != "codes" && option.first != "symbols" &&
            option.first != "step-ps" && option.first != "table") {
            std::fprintf(stderr, "kahlevel_bathtub: unknown option --%s\n%s", option.first.c_str(), USAGE);
            return 2;
        }

    try {
        Params params = kahlevel::read_params(options["params"]);
        Codes codes = kahlevel::read_codes_file(options["codes"]);
        if (!params.has_link)
            throw std::runtime_error(options["params"] + ": no link data ('link none')");
        double step = options.count("step-ps") ? kahlevel::parse_number("--step-ps", options["step-ps"]) : 0.125;
        if (!(step >= 0.01 && step <= 2.0))
            throw std::runtime_error("--step-ps must be 0.01 to 2 ps");
        LevelTable levels(params);
        Link link(params, levels);
        double ui = params.ui_ps, rj = params.rj_ps_rms, noise = 1e-3 * params.noise_mv_rms;

        // THRESHOLDS AND SAMPLING INSTANT
        // Each slicer sits halfway between the mean levels on either side of its eye.
        kahlevel::Eyes eyes = link.eyes(codes, params.vpi_v, false);
        double start = link.first_crossing_ps();
        std::array<double, 3> thresholds;
        for (int eye = 0; eye < 3; ++eye)
            thresholds[eye] = 0.5 * (eyes.electrical[eye] + eyes.electrical[eye + 1]);

        // PATTERN
        // The pattern repeats until the channel has settled, and the period before the last is
        // sampled, so the crossings after its last symbol are there.
        std::vector<int> period = options.count("symbols") ? kahlevel::read_symbols_file(options["symbols"], 2)
                                                           : kahlevel::prbs7_symbols(127);
        double memory_ps = (params.edge.size() + params.channel.size()) * params.grid_ps + 2 * ui;
        size_t repeats = std::max<size_t>(3, static_cast<size_t>(std::ceil(memory_ps / (period.size() * ui))) + 2);
        std::vector<int> symbols;
        for (size_t r = 0; r <= repeats; ++r)
            symbols.insert(symbols.end(), period.begin(), period.end());
        size_t first = (repeats - 1) * period.size(), end = first + period.size();

        std::vector<Transition> transitions;
        std::vector<size_t> launched(symbols.size());                // transitions launched up to symbol n
        double previous = levels.differential(symbols[0], symbols[0], codes);
        for (size_t n = 1; n < symbols.size(); ++n) {
            double level = levels.differential(symbols[n], symbols[n - 1], codes);
            if (level != previous)
                transitions.push_back({n * ui + link.edge_offset_ps(symbols, n), level - previous});
            previous = level;
            launched[n] = transitions.size();
        }

        // SCAN
        std::vector<double> phases;
        for (long p = 0; PHASE_FIRST_UI * ui + p * step <= PHASE_LAST_UI * ui + 1e-9; ++p)
            phases.push_back(PHASE_FIRST_UI * ui + p * step);
        Sampler sampler(link, rj, noise, params.grid_ps);
        size_t reach = static_cast<size_t>(memory_ps / ui) + 2;
        double delay_ps = start - params.edge_start_ps - params.channel_start_ps;
        size_t ahead = static_cast<size_t>(std::ceil(delay_ps / ui + PHASE_LAST_UI + SHIFT_SPAN * rj / ui)) + 1;
        std::array<std::vector<double>, 3> rate;
        for (auto &eye_rate : rate)
            eye_rate.assign(phases.size(), 0.0);
        for (size_t k = first; k < end; ++k) {
            size_t last = std::min(symbols.size() - 1, k + ahead);
            size_t from = k > reach ? launched[k - reach] : 0;
            std::vector<Transition> near(transitions.begin() + from, transitions.begin() + launched[last]);
            std::vector<double> times;
            for (double phase : phases)
                times.push_back(k * ui + start + phase);
            std::vector<double> volts = link.far(symbols, codes, 0.0, times);
            for (size_t p = 0; p < phases.size(); ++p) {
                auto errors = sampler.errors(times[p], volts[p], near, thresholds, symbols[k]);
                for (int eye = 0; eye < 3; ++eye)
                    rate[eye][p] += errors[eye] / period.size();
            }
        }
        std::vector<double> worst(phases.size());
        for (size_t p = 0; p < phases.size(); ++p)
            worst[p] = std::max({rate[0][p], rate[1][p], rate[2][p]});

        // WIDTHS
        double sampling = eyes.phase_ps - start;
        size_t centre = 0;
        for (size_t p = 1; p < phases.size(); ++p)
            if (std::fabs(phases[p] - sampling) < std::fabs(phases[centre] - sampling))
                centre = p;
        std::vector<std::string> figures;
        auto figure = [&figures](const std::string &name, const std::string &value) {
            figures.push_back(name + " = " + value);
        };
        auto fixed = [](double value, int digits) {
            char text[64];
            std::snprintf(text, sizeof text, "%.*f", digits, value);
            return std::string(text);
        };
        figure("estimate", "model, Gaussian tails of the assumed rj_ps_rms and noise_mv_rms");
        figure("corner", params.corner);
        figure("pattern", options.count("symbols") ? options["symbols"] : "prbs7");
        figure("symbols", std::to_string(period.size()));
        figure("rj_ps_rms", fixed(rj, 3));
        figure("noise_mv_rms", fixed(params.noise_mv_rms, 3));
        figure("dj_pp_ps", fixed(params.dj_pp_ps, 3));
        figure("level_delay_ps", fixed(params.level_delay_ps, 3));
        figure("sampling_phase_ui", fixed(sampling / ui, 4));
        for (int eye = 0; eye < 3; ++eye)
            figure(std::string("threshold_") + EYE_NAMES[eye] + "_v", fixed(thresholds[eye], 6));
        for (double target : TARGETS) {
            std::string name = target == 1e-12 ? "1e-12" : "1e-6";
            std::array<double, 3> widths;
            for (int eye = 0; eye < 3; ++eye) {
                widths[eye] = width_ps(phases, rate[eye], centre, target);
                figure(std::string("width_") + EYE_NAMES[eye] + "_" + name + "_ui",
                       std::isnan(widths[eye]) ? "none" : fixed(widths[eye] / ui, 5));
            }
            int narrowest = 0;
            for (int eye = 1; eye < 3; ++eye)
                if (std::isnan(widths[narrowest]) || widths[eye] < widths[narrowest])
                    narrowest = eye;
            if (std::isnan(widths[narrowest]))
                throw std::runtime_error("every eye stays under " + name + " across the scan");
            figure("worst_eye_" + name, EYE_NAMES[narrowest]);
            figure("worst_eye_width_" + name + "_ui", fixed(widths[narrowest] / ui, 5));
            figure("worst_eye_width_" + name + "_ps", fixed(widths[narrowest], 3));

            // One sampling clock serves the three slicers, so the window where all of
            // them stay under the target can be narrower than the narrowest eye.
            figure("common_window_" + name + "_ui", fixed(width_ps(phases, worst, centre, target) / ui, 5));
        }
        for (const auto &line : figures)
            std::printf("%s\n", line.c_str());

        if (options.count("table")) {
            FILE *out = std::fopen(options["table"].c_str(), "w");
            if (!out)
                throw std::runtime_error(options["table"] + ": cannot write");
            for (const auto &line : figures)
                std::fprintf(out, "# %s\n", line.c_str());
            std::fprintf(out, "# phase_ui rate_lower rate_middle rate_upper\n");
            for (size_t p = 0; p < phases.size(); ++p)
                std::fprintf(out, "%.6f %.6e %.6e %.6e\n", phases[p] / ui, rate[0][p], rate[1][p], rate[2][p]);
            if (std::fclose(out) != 0)
                throw std::runtime_error(options["table"] + ": write failed");
        }
    } catch (const std::exception &error) {
        std::fprintf(stderr, "kahlevel_bathtub: %s\n", error.what());
        return 1;
    }
    return 0;
}
