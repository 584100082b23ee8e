#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include "analysis.hpp"
#include "params.hpp"

using namespace boxqlock;

namespace {

int usage() {
    std::cerr << "usage: boxqlock_model (--params FILE | --nominal CORNER) [--noise-table FILE] [--supply-table FILE]\n"
                 "       boxqlock_model (--params FILE | --nominal CORNER) --step PS --cycles K [--kvco HZ_PER_V --vlock V]\n"
                 "       boxqlock_model (--params FILE | --nominal CORNER) --outside-window V\n";
    return 2;
}

void figure(const char* name, double value, int digits = 3) {
    std::printf("%s = %.*f\n", name, digits, value);
}

void write_noise_table(const std::string& path, const Jitter& jitter) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error(path + ": cannot write");
    out << "# phase noise by source, dBc/Hz; written by boxqlock_model\n";
    out << "# offset_hz qvco pump sampler filter bias reference total\n";
    auto db = [](double x) { return 10 * std::log10(std::max(x, 1e-300)); };
    for (const auto& point : jitter.table) {
        out << point.f << " " << db(point.qvco) << " " << db(point.pump) << " " << db(point.sampler) << " "
            << db(point.filter) << " " << db(point.bias) << " " << db(point.reference) << " " << db(point.total())
            << "\n";
    }
    if (!out) throw std::runtime_error(path + ": write failed");
}

void write_supply_table(const std::string& path, const Band& band, const std::vector<SupplyPoint>& sweep) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error(path + ": cannot write");
    char head[160];
    std::snprintf(head, sizeof head, "# code %d at %.3f V, %.1f MHz/V, the worst point of the settling range\n",
                  band.code, band.v_lock, band.kvco * 1e-6);
    out << "# supply-induced jitter from 10 mV of ripple, peak to peak; written by boxqlock_model\n" << head;
    out << "# ripple_hz jitter_pp_ps\n";
    for (const auto& point : sweep) out << point.f << " " << point.pp * 1e12 << "\n";
    if (!out) throw std::runtime_error(path + ": write failed");
}

}  // namespace

int main(int argc, char** argv) {
    std::string params_path, nominal, noise_path, supply_path;
    double step_ps = NAN, kvco = NAN, v_lock = NAN, outside = NAN;
    int cycles = -1;
    for (int k = 1; k < argc; ++k) {
        std::string arg = argv[k];
        if (k + 1 >= argc) return usage();
        std::string value = argv[++k];
        try {
            if (arg == "--params") params_path = value;
            else if (arg == "--nominal") nominal = value;
            else if (arg == "--noise-table") noise_path = value;
            else if (arg == "--supply-table") supply_path = value;
            else if (arg == "--step") step_ps = std::stod(value);
            else if (arg == "--cycles") cycles = std::stoi(value);
            else if (arg == "--kvco") kvco = std::stod(value);
            else if (arg == "--vlock") v_lock = std::stod(value);
            else if (arg == "--outside-window") outside = std::stod(value);
            else return usage();
        } catch (const std::exception&) {
            return usage();
        }
    }
    if (params_path.empty() == nominal.empty()) return usage();
    if (std::isnan(step_ps) != (cycles < 0)) return usage();
    // A straight tuning law takes both its slope and its lock voltage, and only for a step
    if (std::isnan(kvco) != std::isnan(v_lock) || (cycles < 0 && !std::isnan(kvco))) return usage();
    if (!std::isnan(outside) && (cycles >= 0 || !(outside > 0))) return usage();

    try {
        Params p = params_path.empty() ? nominal_params(nominal) : read_params(params_path);

        // PHASE STEP
        if (cycles >= 0) {
            auto errors = std::isnan(kvco) ? phase_step(p, step_ps, cycles) : phase_step(p, step_ps, cycles, v_lock, kvco);
            for (int k = 0; k <= cycles; ++k) std::printf("step %d %.4f\n", k, errors[k]);
            return 0;
        }

        // COLD STARTS OUTSIDE THE WINDOW
        // The bands move once the search ends, so that the loop would settle the
        // given voltage outside either edge of the window, eight start phases each.
        if (!std::isnan(outside)) {
            for (bool above : {true, false}) {
                double v = above ? p.window_high_v() + outside : p.window_low_v() - outside;
                for (unsigned seed = 1; seed <= 8; ++seed) {
                    Settling run = cold_start_moved(p, v, seed);
                    if (run.settled)
                        std::printf("start %s the window at %.3f V, seed %u: settled %.2f us, lock %.2f us, code %d\n",
                                    above ? "above" : "below", v, seed, run.time_s * 1e6, run.lock_s * 1e6, run.code);
                    else
                        std::printf("start %s the window at %.3f V, seed %u: %s\n", above ? "above" : "below", v,
                                    seed, run.why.c_str());
                }
            }
            return 0;
        }

        bool failed = false;
        std::vector<std::string> notes;
        if (!nominal.empty()) notes.push_back("nominal first-cut parameters for " + nominal + ", not measured");

        // LOOP GAIN OVER THE SETTLING RANGE
        // The ctrl steps the band until the helper settles inside the window, so
        // the loop can settle on every band that reaches N fref there, anywhere
        // between the window's trip points.
        auto [v_low, v_high] = settling_range(p);
        auto bands = settling_bands(p, v_low, v_high);
        if (bands.empty()) throw std::runtime_error("no band reaches N fref within the settling range");
        std::vector<BandLoop> loops;
        for (const auto& band : bands) loops.push_back(analyse_band(p, band));
        auto by_kvco = [](const BandLoop& a, const BandLoop& b) { return a.band.kvco < b.band.kvco; };
        const BandLoop& low = *std::min_element(loops.begin(), loops.end(), by_kvco);
        const BandLoop& high = *std::max_element(loops.begin(), loops.end(), by_kvco);
        figure("kd_ua_per_rad", detector_gain(p) * 1e6);
        figure("settling_low_v", v_low);
        figure("settling_high_v", v_high);
        figure("settling_bands", double(band_count(bands)), 0);
        figure("kvco_low_mhz_per_v", low.band.kvco * 1e-6);
        figure("kvco_high_mhz_per_v", high.band.kvco * 1e-6);
        figure("loop_bw_low_kvco_mhz", low.bw_hz * 1e-6);
        figure("loop_bw_high_kvco_mhz", high.bw_hz * 1e-6);
        figure("phase_margin_low_kvco_deg", low.pm_deg, 2);
        figure("phase_margin_high_kvco_deg", high.pm_deg, 2);
        const BandLoop& bw = worst_bandwidth(loops);
        const BandLoop& pm = worst_phase_margin(loops);
        figure("loop_bw_mhz", bw.bw_hz * 1e-6);
        figure("phase_margin_deg", pm.pm_deg, 2);
        figure("fll_margin_deg", worst_helper_margin(loops).fll_pm_deg, 2);
        auto where = [](const BandLoop& loop) {
            char text[96];
            std::snprintf(text, sizeof text, "code %d at %.3f V, %.1f MHz/V", loop.band.code, loop.band.v_lock,
                          loop.band.kvco * 1e-6);
            return std::string(text);
        };
        notes.push_back("bands judged at both ends of the settling range and on every grid segment between, " +
                        std::to_string(loops.size()) + " points");
        notes.push_back("loop_bw_mhz is " + where(bw) + ", the one closest to or furthest outside 3 to 8 MHz");
        notes.push_back("phase_margin_deg is " + where(pm));

        // JITTER
        // The relock's file at an extra temperature carries no noise, and no
        // row reads the jitter there.
        if (p.has_noise) {
            Jitter worst_jitter;
            for (const auto& loop : loops) {
                Jitter jitter = integrate_jitter(p, loop.band);
                if (jitter.total > worst_jitter.total) worst_jitter = jitter;
            }
            figure("jitter_ps", worst_jitter.total * 1e12);
            figure("jitter_qvco_ps", worst_jitter.qvco * 1e12);
            figure("jitter_pump_ps", worst_jitter.pump * 1e12);
            figure("jitter_sampler_ps", worst_jitter.sampler * 1e12);
            figure("jitter_filter_ps", worst_jitter.filter * 1e12);
            figure("jitter_bias_ps", worst_jitter.bias * 1e12);
            figure("bias_line_ua", p.bias_line_a * 1e6, 2);
            figure("jitter_ref_ps", worst_jitter.reference * 1e12);
            if (!noise_path.empty()) write_noise_table(noise_path, worst_jitter);
            notes.push_back("jitter is an estimate from simulated sensitivities and device noise, not a noisy simulation");
            notes.push_back("the reference's phase noise floor (" + std::to_string(int(p.ref_pn_dbc_hz)) +
                            " dBc/Hz at 125 MHz) is an assumption");

            double supply = 0;
            const Band* worst_band = nullptr;
            for (const auto& loop : loops) {
                double pp = supply_jitter_pp(p, loop.band);
                if (!worst_band || pp > supply) {
                    supply = pp;
                    worst_band = &loop.band;
                }
            }
            figure("supply_jitter_pp_ps", supply * 1e12);
            if (!supply_path.empty() && worst_band)
                write_supply_table(supply_path, *worst_band, supply_jitter_sweep(p, *worst_band));
        } else {
            if (!noise_path.empty() || !supply_path.empty())
                throw std::runtime_error("the parameter file has no noise or supply sensitivities, so no table can be written");
            notes.push_back("no jitter or supply jitter: the parameter file has no noise or supply sensitivities");
        }

        // COLD START: bands shifted through a whole step, eight start phases each
        Band centre = nominal_band(p);
        int next_code = centre.code < 63 ? centre.code + 1 : centre.code - 1;
        double lsb = std::fabs(p.frequency(centre.code, 0.85) - p.frequency(next_code, 0.85));
        double cold = 0, code_extra = 0;
        int cold_runs = 0, off_nearest = 0;
        for (int k = -2; k <= 2; ++k) {
            for (unsigned seed = 1; seed <= 8; ++seed) {
                double shift = k * lsb / 4;
                Settling run = cold_start(p, shift, seed);
                ++cold_runs;
                if (!run.settled) {
                    failed = true;
                    notes.push_back("cold start, shift " + std::to_string(k) + "/4 step, seed " +
                                    std::to_string(seed) + ": " + run.why);
                    continue;
                }
                cold = std::max(cold, run.time_s);
                int nearest = nearest_code(p, shift);
                double extra = std::fabs(p.frequency(run.code, 0.85) + shift - p.f_target()) -
                               std::fabs(p.frequency(nearest, 0.85) + shift - p.f_target());
                if (run.code != nearest && extra > 0) {
                    ++off_nearest;
                    code_extra = std::max(code_extra, extra);
                }
            }
        }
        if (!failed) figure("cold_start_us", cold * 1e6);
        char codes[160];
        std::snprintf(codes, sizeof codes,
                      "%d of %d cold starts locked on a neighbour of the nearest code at vmid, at most %.2f MHz "
                      "further from N fref",
                      off_nearest, cold_runs, code_extra * 1e-6);
        notes.push_back(codes);

        // RELOCK: 16 restart phases
        double relock_worst = 0;
        bool relock_failed = false;
        for (unsigned seed = 1; seed <= 16; ++seed) {
            Settling run = relock(p, seed);
            if (!run.settled) {
                relock_failed = true;
                notes.push_back("relock, seed " + std::to_string(seed) + ": " + run.why);
                continue;
            }
            relock_worst = std::max(relock_worst, run.time_s);
        }
        if (!relock_failed) figure("relock_ns", relock_worst * 1e9, 1);
        failed = failed || relock_failed;
        notes.push_back("cold start worst of " + std::to_string(cold_runs) +
                        " runs, relock worst of 16 restart phases after 100 us of standby");

        // A run that does not settle leaves its row without a figure, which the
        // sign-off reports as unmeasured; the other rows of the corner still stand.
        if (failed) notes.push_back("no figure for cold_start_us or relock_ns where a run above did not settle");
        for (const auto& note : notes) std::printf("note: %s\n", note.c_str());
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "boxqlock_model: %s\n", error.what());
        return 1;
    }
}
