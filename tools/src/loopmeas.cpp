// Phase, drift and power of a loop run, read from an ngspice wrdata table.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <string>

#include "wave.hpp"

namespace {

void usage() {
    std::fprintf(stderr,
                 "usage: loopmeas --table FILE --ref COLUMN --out COLUMN --level VOLTS [--cycles N]\n"
                 "                [--supply VCOLUMN,ICOLUMN] [--target PS] [--model STEPFILE] [--prefix NAME]\n"
                 "                [--target PS --free HZ --ratio N --share STEPFILE]\n");
}

double number(const std::string& text, const std::string& option) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value)) throw wave::MeasureError(option + " takes a number, not '" + text + "'");
    return value;
}

}  // namespace

int main(int argc, char** argv) {
    std::map<std::string, std::string> option;
    for (int k = 1; k < argc; k += 2) {
        std::string key = argv[k];
        if (key.rfind("--", 0) != 0 || k + 1 >= argc) {
            usage();
            return 2;
        }
        option[key.substr(2)] = argv[k + 1];
    }
    try {
        for (const char* needed : {"table", "ref", "out", "level"})
            if (!option.count(needed)) throw wave::MeasureError(std::string("--") + needed + " is missing");
        std::string prefix = option.count("prefix") ? option["prefix"] : "";
        int cycles = option.count("cycles") ? static_cast<int>(number(option["cycles"], "--cycles")) : 10;
        double level = number(option["level"], "--level");

        auto table = wave::read_table(option["table"]);
        const auto& time = table.columns[0];
        auto reference = wave::crossings(time, table.column(option["ref"]), level, wave::Edge::rising);
        auto output = wave::crossings(time, table.column(option["out"]), level, wave::Edge::rising);
        auto track = wave::track_phase(reference, output);
        auto figures = wave::lock_figures(track, cycles);

        auto say = [&](const char* name, double value) { std::printf("%s%s = %.6g\n", prefix.c_str(), name, value); };
        say("start_error_ps", figures.start_error * 1e12);
        say("start_error_signed_ps", figures.start_error_signed * 1e12);
        say("hold_ps", figures.hold * 1e12);
        say("settled_ps", figures.settled * 1e12);
        say("count_min", figures.count_min);
        say("count_max", figures.count_max);
        say("reference_edges", static_cast<double>(track.delay.size()));

        if (option.count("target")) {
            double target = number(option["target"], "--target") * 1e-12;
            double period = track.period.back();
            double first = wave::wrap(track.delay.front() - target, period);
            double last = wave::wrap(track.delay.back() - target, period);
            say("error_first_ps", first * 1e12);
            say("error_last_ps", last * 1e12);
            say("correction_ok", std::fabs(last) < std::fabs(first) ? 1 : 0);
        }
        if (option.count("share")) {
            for (const char* needed : {"target", "free", "ratio"})
                if (!option.count(needed)) throw wave::MeasureError(std::string("--share needs --") + needed);
            double ratio = number(option["ratio"], "--ratio");
            auto share = wave::loop_share(track, number(option["target"], "--target") * 1e-12, number(option["free"], "--free"),
                                          static_cast<int>(ratio), cycles, wave::read_steps(option["share"]));
            say("drift_ps", share.drift * 1e12);
            say("drift_only_last_ps", share.drift_only * 1e12);
            say("loop_correction_ps", share.loop * 1e12);
            say("model_correction_ps", share.model * 1e12);
            say("loop_share", share.share);
        }
        if (option.count("model")) {
            std::vector<double> errors;
            for (double delay : track.delay) errors.push_back(delay - figures.settled);
            double share = wave::step_disagreement(wave::read_steps(option["model"]), errors, track.period.back());
            say("agreement_pct", share * 100);
            say("agreement_cycles", static_cast<double>(errors.size()));
        }
        if (option.count("supply")) {
            auto comma = option["supply"].find(',');
            if (comma == std::string::npos) throw wave::MeasureError("--supply takes VCOLUMN,ICOLUMN");
            size_t end = track.reference.size() - 1;
            double t0 = track.reference[end - static_cast<size_t>(cycles)], t1 = track.reference[end];
            double power = wave::supply_power(time, table.column(option["supply"].substr(0, comma)),
                                              table.column(option["supply"].substr(comma + 1)), t0, t1);
            if (!(power > 0)) throw wave::MeasureError("the supply delivers no power; check the current's sign and column");
            say("power_mw", power * 1e3);
        }
    } catch (const wave::MeasureError& error) {
        std::fprintf(stderr, "loopmeas: %s\n", error.what());
        return 1;
    }
    return 0;
}
