#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <stdexcept>
#include <string>

#include "model.h"

namespace {

const char *USAGE =
    "usage: kahlevel_wave --params FILE --codes FILE --symbols FILE --t-first S --stop S [--step S] [--out FILE]\n"
    "Writes the far-pad differential voltage (time in s, volts) of the symbols, symbol n launched at\n"
    "t-first + n UI, without random jitter or noise.\n";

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
    for (const char *required : {"params", "codes", "symbols", "t-first", "stop"})
        if (!options.count(required)) {
            std::fprintf(stderr, "kahlevel_wave: --%s is required\n%s", required, USAGE);
            return 2;
        }
    for (const auto &option : options)
        if (option.first != "params" && option.first != "codes" && option.first != "symbols" &&
            option.first != "t-first" && option.first != "stop" && option.first != "step" && option.first != "out") {
            std::fprintf(stderr, "kahlevel_wave: unknown option --%s\n%s", option.first.c_str(), USAGE);
            return 2;
        }

    try {
        kahlevel::Params params = kahlevel::read_params(options["params"]);
        kahlevel::Codes codes = kahlevel::read_codes_file(options["codes"]);
        std::vector<int> symbols = kahlevel::read_symbols_file(options["symbols"]);
        double t_first = kahlevel::parse_number("--t-first", options["t-first"]) * 1e12;
        double stop = kahlevel::parse_number("--stop", options["stop"]) * 1e12;
        double step = options.count("step") ? kahlevel::parse_number("--step", options["step"]) * 1e12 : params.grid_ps;
        if (!(step > 0) || !(stop > 0) || stop / step > 1e7)
            throw std::runtime_error("--step and --stop must be positive, with at most 1e7 points");

        kahlevel::LevelTable levels(params);
        kahlevel::Link link(params, levels);
        std::vector<double> times;
        for (long k = 0; k * step <= stop + 1e-9; ++k)
            times.push_back(k * step);
        std::vector<double> volts = link.far(symbols, codes, t_first, times);

        FILE *out = stdout;
        if (options.count("out") && !(out = std::fopen(options["out"].c_str(), "w")))
            throw std::runtime_error(options["out"] + ": cannot write");
        for (size_t k = 0; k < times.size(); ++k)
            std::fprintf(out, "%.9e %.9e\n", times[k] * 1e-12, volts[k]);
        if (out != stdout && std::fclose(out) != 0)
            throw std::runtime_error(options["out"] + ": write failed");
    } catch (const std::exception &error) {
        std::fprintf(stderr, "kahlevel_wave: %s\n", error.what());
        return 1;
    }
    return 0;
}
