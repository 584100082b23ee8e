#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <set>
#include <sstream>

namespace boxqlock {

namespace {

constexpr double kPi = 3.14159265358979323846;

struct Entry {
    std::vector<double>* list;   // variable-length entries
    double* scalar;
    int* integer;
};

[[noreturn]] void fail(const std::string& name, int line, const std::string& what) {
    std::ostringstream message;
    message << name << ":" << line << ": " << what;
    throw ParamError(message.str());
}

// Linear interpolation on an ascending grid, held at the ends
double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at) {
    if (at <= x.front()) return y.front();
    if (at >= x.back()) return y.back();
    auto upper = std::upper_bound(x.begin(), x.end(), at);
    std::size_t j = static_cast<std::size_t>(upper - x.begin());
    double w = (at - x[j - 1]) / (x[j] - x[j - 1]);
    return y[j - 1] + w * (y[j] - y[j - 1]);
}

}  // namespace

// TUNING
double Params::frequency(int code, double vctrl) const {
    code = std::clamp(code, 0, 63);
    auto upper = f_code.lower_bound(code);
    std::vector<double> f;
    if (upper->first == code) {
        f = upper->second;
    } else {
        auto lower = std::prev(upper);
        double w = double(code - lower->first) / double(upper->first - lower->first);
        f.resize(vctrl_grid_v.size());
        for (std::size_t j = 0; j < f.size(); ++j) {
            double a = 1.0 / (lower->second[j] * lower->second[j]);
            double b = 1.0 / (upper->second[j] * upper->second[j]);
            f[j] = 1.0 / std::sqrt(a + w * (b - a));
        }
    }
    return interpolate(vctrl_grid_v, f, vctrl);
}

double Params::kvco(int code, double vctrl) const {
    const auto& v = vctrl_grid_v;
    std::size_t j = 1;
    while (j + 1 < v.size() && vctrl > v[j]) ++j;
    return (frequency(code, v[j]) - frequency(code, v[j - 1])) / (v[j] - v[j - 1]);
}

// DETECTOR
double Params::det_charge(double phase) const {
    const auto& x = det_phase_rad;
    const auto& y = det_charge_c;
    double period = 2 * kPi;
    phase = x.front() + std::fmod(std::fmod(phase - x.front(), period) + period, period);
    if (phase <= x.back()) return interpolate(x, y, phase);

    // between the last point and the first one a period later
    double span = x.front() + period - x.back();
    double w = (phase - x.back()) / span;
    return y.back() + w * (y.front() - y.back());
}

double Params::det_gain() const {
    double h = 1e-3;
    return -(det_charge(h) - det_charge(-h)) / (2 * h);
}

// BIAS NOISE
double Params::bias_noise(double f) const {
    const auto& x = bias_noise_f_hz;
    const auto& y = bias_noise_a2_hz;
    if (x.size() < 2 || y.size() != x.size()) throw ParamError("bias noise: no spectrum");
    if (!(f >= x.front() * (1 - 1e-9) && f <= x.back() * (1 + 1e-9)))
        throw ParamError("bias noise: " + std::to_string(f) + " Hz lies outside the measured spectrum");
    f = std::clamp(f, x.front(), x.back());
    auto upper = std::upper_bound(x.begin(), x.end(), f);
    std::size_t j = std::min(static_cast<std::size_t>(upper - x.begin()), x.size() - 1);
    double w = std::log(f / x[j - 1]) / std::log(x[j] / x[j - 1]);
    return std::exp(std::log(y[j - 1]) + w * (std::log(y[j]) - std::log(y[j - 1])));
}

// PARSER
Params parse_params(const std::string& text, const std::string& name) {
    Params p;
    std::map<std::string, Entry> scalars = {
        {"vdd_v", {nullptr, &p.vdd_v, nullptr}},
        {"temp_c", {nullptr, &p.temp_c, nullptr}},
        {"fref_hz", {nullptr, &p.fref_hz, nullptr}},
        {"n", {nullptr, nullptr, &p.n}},
        {"vctrl_grid_v", {&p.vctrl_grid_v, nullptr, nullptr}},
        {"det_phase_rad", {&p.det_phase_rad, nullptr, nullptr}},
        {"det_charge_c", {&p.det_charge_c, nullptr, nullptr}},
        {"pulse_s", {nullptr, &p.pulse_s, nullptr}},
        {"pulse_delay_s", {nullptr, &p.pulse_delay_s, nullptr}},
        {"leak_a", {nullptr, &p.leak_a, nullptr}},
        {"fll_up_a", {nullptr, &p.fll_up_a, nullptr}},
        {"fll_dn_a", {nullptr, &p.fll_dn_a, nullptr}},
        {"fll_deadzone_s", {nullptr, &p.fll_deadzone_s, nullptr}},
        {"fll_flag_up_s", {nullptr, &p.fll_flag_up_s, nullptr}},
        {"fll_flag_dn_s", {nullptr, &p.fll_flag_dn_s, nullptr}},
        {"r_ohm", {nullptr, &p.r_ohm, nullptr}},
        {"c1_f", {nullptr, &p.c1_f, nullptr}},
        {"c2_f", {nullptr, &p.c2_f, nullptr}},
        {"bias_settle_s", {nullptr, &p.bias_settle_s, nullptr}},
        {"qvco_settle_s", {nullptr, &p.qvco_settle_s, nullptr}},
        {"pushing_hz_per_v", {nullptr, &p.pushing_hz_per_v, nullptr}},
        {"isf_rms", {nullptr, &p.isf_rms, nullptr}},
        {"qmax_c", {nullptr, &p.qmax_c, nullptr}},
        {"tank_noise_a2_hz", {nullptr, &p.tank_noise_a2_hz, nullptr}},
        {"flicker_corner_hz", {nullptr, &p.flicker_corner_hz, nullptr}},
        {"pump_noise_a2_hz", {nullptr, &p.pump_noise_a2_hz, nullptr}},
        {"sampler_noise_v2", {nullptr, &p.sampler_noise_v2, nullptr}},
        {"det_slope_v_rad", {nullptr, &p.det_slope_v_rad, nullptr}},
        {"bias_noise_f_hz", {&p.bias_noise_f_hz, nullptr, nullptr}},
        {"bias_noise_a2_hz", {&p.bias_noise_a2_hz, nullptr, nullptr}},
        {"bias_line_a", {nullptr, &p.bias_line_a, nullptr}},
        {"bias_sens_hz_per_a", {nullptr, &p.bias_sens_hz_per_a, nullptr}},
        {"ref_pn_dbc_hz", {nullptr, &p.ref_pn_dbc_hz, nullptr}},
    };
    std::map<std::string, int> seen;
    std::map<int, int> code_line;
    int det_phase_line = 0, det_charge_line = 0, f_code_line = 0;

    std::istringstream in(text);
    std::string raw;
    int line = 0;
    while (std::getline(in, raw)) {
        ++line;
        auto hash = raw.find('#');
        if (hash != std::string::npos) raw.erase(hash);
        std::istringstream words(raw);
        std::string key;
        if (!(words >> key)) continue;
        std::vector<std::string> fields;
        for (std::string word; words >> word;) fields.push_back(word);

        if (key != "f_code" && seen.count(key)) fail(name, line, "repeated key " + key);
        seen[key] = line;

        if (key == "corner") {
            if (fields.size() != 1) fail(name, line, "corner takes one name");
            p.corner = fields[0];
            continue;
        }

        std::vector<double> numbers;
        for (const auto& field : fields) {
            std::size_t used = 0;
            double value = 0;
            try {
                value = std::stod(field, &used);
            } catch (const std::exception&) {
                fail(name, line, "not a number: " + field);
            }
            if (used != field.size()) fail(name, line, "not a number: " + field);
            if (!std::isfinite(value)) fail(name, line, "not finite: " + field);
            numbers.push_back(value);
        }

        if (key == "f_code") {
            if (numbers.size() < 3) fail(name, line, "f_code takes a code and one frequency a grid point");
            double code = numbers[0];
            if (code != std::floor(code) || code < 0 || code > 63) fail(name, line, "f_code: code outside 0..63");
            int c = int(code);
            if (p.f_code.count(c)) fail(name, line, "repeated f_code for code " + std::to_string(c));
            p.f_code[c] = std::vector<double>(numbers.begin() + 1, numbers.end());
            code_line[c] = line;
            f_code_line = line;
            continue;
        }

        auto entry = scalars.find(key);
        if (entry == scalars.end()) fail(name, line, "unknown key " + key);
        if (entry->second.list) {
            if (numbers.empty()) fail(name, line, key + " takes numbers");
            *entry->second.list = numbers;
            if (key == "det_phase_rad") det_phase_line = line;
            if (key == "det_charge_c") det_charge_line = line;
        } else {
            if (numbers.size() != 1) fail(name, line, key + " takes one number");
            if (entry->second.integer) {
                if (numbers[0] != std::floor(numbers[0])) fail(name, line, key + " takes an integer");
                *entry->second.integer = int(numbers[0]);
            } else {
                *entry->second.scalar = numbers[0];
            }
        }
    }

    // COMPLETENESS
    // Each optional group is there whole or not at all.
    const std::set<std::string> start_keys = {"fll_up_a", "fll_dn_a", "fll_deadzone_s", "fll_flag_up_s",
                                              "fll_flag_dn_s", "bias_settle_s", "qvco_settle_s"};
    const std::set<std::string> noise_keys = {"pushing_hz_per_v", "isf_rms", "qmax_c", "tank_noise_a2_hz",
                                              "flicker_corner_hz", "pump_noise_a2_hz", "sampler_noise_v2",
                                              "det_slope_v_rad", "bias_noise_f_hz", "bias_noise_a2_hz",
                                              "bias_line_a", "bias_sens_hz_per_a", "ref_pn_dbc_hz"};
    auto present = [&](const std::set<std::string>& keys) {
        return std::any_of(keys.begin(), keys.end(), [&](const std::string& key) { return seen.count(key) > 0; });
    };
    p.has_start = present(start_keys);
    p.has_noise = present(noise_keys);
    for (const auto& [key, entry] : scalars) {
        bool optional = (!p.has_start && start_keys.count(key)) || (!p.has_noise && noise_keys.count(key));
        if (!seen.count(key) && !optional) fail(name, line, "missing key " + key);
    }
    if (!seen.count("corner")) fail(name, line, "missing key corner");
    if (!seen.count("f_code")) fail(name, line, "missing key f_code");

    // CONSISTENCY
    const auto& grid = p.vctrl_grid_v;
    if (grid.size() < 2) fail(name, seen["vctrl_grid_v"], "vctrl_grid_v needs at least 2 points");
    for (std::size_t j = 1; j < grid.size(); ++j)
        if (!(grid[j] > grid[j - 1])) fail(name, seen["vctrl_grid_v"], "vctrl_grid_v not ascending");
    for (const auto& [code, f] : p.f_code) {
        if (f.size() != grid.size()) fail(name, code_line[code], "f_code: count differs from vctrl_grid_v");
        for (double value : f)
            if (!(value > 0)) fail(name, code_line[code], "f_code: frequency not positive");
    }
    if (!p.f_code.count(0) || !p.f_code.count(63)) fail(name, f_code_line, "f_code: codes 0 and 63 are required");
    if (p.f_code.size() < 4) fail(name, f_code_line, "f_code: at least 4 codes are required");

    const auto& phase = p.det_phase_rad;
    if (phase.size() < 5) fail(name, det_phase_line, "det_phase_rad needs at least 5 points");
    for (std::size_t j = 1; j < phase.size(); ++j)
        if (!(phase[j] > phase[j - 1])) fail(name, det_phase_line, "det_phase_rad not ascending");
    if (phase.front() > -1 || phase.back() < 1) fail(name, det_phase_line, "det_phase_rad must span -1 to +1 rad");
    if (phase.back() - phase.front() >= 2 * kPi) fail(name, det_phase_line, "det_phase_rad spans more than 2 pi");
    if (p.det_charge_c.size() != phase.size())
        fail(name, det_charge_line, "det_charge_c: count differs from det_phase_rad");

    // The bias spectrum must cover the whole jitter band, since it is never extrapolated.
    if (p.has_noise) {
        const auto& noise_f = p.bias_noise_f_hz;
        int noise_f_line = seen["bias_noise_f_hz"], noise_line = seen["bias_noise_a2_hz"];
        if (noise_f.size() < 2) fail(name, noise_f_line, "bias_noise_f_hz needs at least 2 points");
        for (std::size_t j = 0; j < noise_f.size(); ++j)
            if (!(noise_f[j] > 0) || (j > 0 && !(noise_f[j] > noise_f[j - 1])))
                fail(name, noise_f_line, "bias_noise_f_hz not positive and ascending");
        if (noise_f.front() > 10e3 || noise_f.back() < 100e6)
            fail(name, noise_f_line, "bias_noise_f_hz must span 10 kHz to 100 MHz");
        if (p.bias_noise_a2_hz.size() != noise_f.size())
            fail(name, noise_line, "bias_noise_a2_hz: count differs from bias_noise_f_hz");
        for (double value : p.bias_noise_a2_hz)
            if (!(value > 0)) fail(name, noise_line, "bias_noise_a2_hz: density not positive");
    }

    if (p.n <= 0) fail(name, seen["n"], "n must be positive");
    std::vector<std::pair<const char*, double>> positive = {
        {"fref_hz", p.fref_hz}, {"pulse_s", p.pulse_s}, {"r_ohm", p.r_ohm}, {"c1_f", p.c1_f}, {"c2_f", p.c2_f}};
    if (p.has_noise) {
        positive.push_back({"qmax_c", p.qmax_c});
        positive.push_back({"bias_line_a", p.bias_line_a});
    }
    if (p.has_start) {
        positive.push_back({"fll_flag_up_s", p.fll_flag_up_s});
        positive.push_back({"fll_flag_dn_s", p.fll_flag_dn_s});
    }
    for (auto [key, value] : positive)
        if (!(value > 0)) fail(name, seen[key], std::string(key) + " must be positive");
    return p;
}

Params read_params(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw ParamError(path + ": cannot open");
    std::ostringstream text;
    text << file.rdbuf();
    return parse_params(text.str(), path);
}

// NOMINAL SET
// First-cut values of the plan, used only when no measured file is given.
Params nominal_params(const std::string& corner) {
    double tank = 1.0, detector = 1.0, passive = 1.0, temp = 27, vdd = 1.8;
    if (corner == "ss") {
        tank = 0.955, detector = 0.87, passive = 1.1, temp = 125, vdd = 1.71;
    } else if (corner == "ff") {
        tank = 1.045, detector = 1.12, passive = 0.9, temp = -40, vdd = 1.89;
    } else if (corner != "tt") {
        throw ParamError("nominal parameters exist for tt, ss and ff, not " + corner);
    }

    Params p;
    p.corner = corner;
    p.vdd_v = vdd;
    p.temp_c = temp;
    p.fref_hz = 125e6;
    p.n = 32;

    for (int j = 0; j <= 11; ++j) p.vctrl_grid_v.push_back(0.30 + 0.10 * j);
    double inv_high = 1 / (4.45e9 * 4.45e9), inv_low = 1 / (3.55e9 * 3.55e9);
    for (int code : {0, 16, 32, 48, 63}) {
        double f_mid = tank / std::sqrt(inv_high + (inv_low - inv_high) * code / 63.0);
        double kvco = 52e6 * std::pow(f_mid / 4e9, 3);
        std::vector<double> f;
        for (double v : p.vctrl_grid_v) f.push_back(f_mid + kvco * (v - 0.85));
        p.f_code[code] = f;
    }

    for (int j = 0; j <= 12; ++j) {
        double phase = -kPi + 2 * kPi * j / 13.0;
        p.det_phase_rad.push_back(phase);
        p.det_charge_c.push_back(-60e-15 * detector * std::sin(phase));
    }
    p.pulse_s = 1.0e-9;
    p.pulse_delay_s = 0.9e-9;

    p.leak_a = 1.3e-9;
    p.fll_up_a = 0.25e-3;
    p.fll_dn_a = 0.25e-3;
    p.fll_deadzone_s = 0.15e-9;
    // The plan sets a flag for any pulse that passes the dead zone
    p.fll_flag_up_s = p.fll_deadzone_s;
    p.fll_flag_dn_s = p.fll_deadzone_s;

    p.r_ohm = 13e3 * passive;
    p.c1_f = 24e-12 * passive;
    p.c2_f = 0.4e-12 * passive;

    p.bias_settle_s = 100e-9;
    p.qvco_settle_s = 40e-9;
    p.pushing_hz_per_v = 20e6;

    double kelvin = temp + 273.15;
    p.isf_rms = 0.5;
    p.qmax_c = 1.1e-12;
    p.tank_noise_a2_hz = 1.2e-22 * kelvin / 300.15;
    p.flicker_corner_hz = 200e3;
    p.pump_noise_a2_hz = 1e-23 * kelvin / 300.15;
    p.sampler_noise_v2 = 8.3e-8 * kelvin / 300.15;
    p.det_slope_v_rad = 0.3 * detector;
    p.bias_noise_f_hz = {10e3, 100e6};
    p.bias_noise_a2_hz = {1e-22, 1e-22};
    p.bias_line_a = 20e-6;
    p.bias_sens_hz_per_a = 1e10;
    p.ref_pn_dbc_hz = -150;
    return p;
}

std::string format_params(const Params& p) {
    std::ostringstream out;
    out << std::setprecision(17);
    auto list = [&](const char* key, const std::vector<double>& values) {
        out << key;
        for (double value : values) out << " " << value;
        out << "\n";
    };
    out << "corner " << p.corner << "\n";
    out << "vdd_v " << p.vdd_v << "\ntemp_c " << p.temp_c << "\nfref_hz " << p.fref_hz << "\nn " << p.n << "\n";
    list("vctrl_grid_v", p.vctrl_grid_v);
    for (const auto& [code, f] : p.f_code) {
        out << "f_code " << code;
        for (double value : f) out << " " << value;
        out << "\n";
    }
    list("det_phase_rad", p.det_phase_rad);
    list("det_charge_c", p.det_charge_c);
    out << "pulse_s " << p.pulse_s << "\npulse_delay_s " << p.pulse_delay_s << "\nleak_a " << p.leak_a << "\n";
    out << "r_ohm " << p.r_ohm << "\nc1_f " << p.c1_f << "\nc2_f " << p.c2_f << "\n";
    if (p.has_start) {
        out << "fll_up_a " << p.fll_up_a << "\nfll_dn_a " << p.fll_dn_a << "\nfll_deadzone_s " << p.fll_deadzone_s << "\n";
        out << "fll_flag_up_s " << p.fll_flag_up_s << "\nfll_flag_dn_s " << p.fll_flag_dn_s << "\n";
        out << "bias_settle_s " << p.bias_settle_s << "\nqvco_settle_s " << p.qvco_settle_s << "\n";
    }
    if (!p.has_noise) return out.str();
    out << "pushing_hz_per_v " << p.pushing_hz_per_v << "\n";
    out << "isf_rms " << p.isf_rms << "\nqmax_c " << p.qmax_c << "\ntank_noise_a2_hz " << p.tank_noise_a2_hz << "\n";
    out << "flicker_corner_hz " << p.flicker_corner_hz << "\npump_noise_a2_hz " << p.pump_noise_a2_hz << "\n";
    out << "sampler_noise_v2 " << p.sampler_noise_v2 << "\ndet_slope_v_rad " << p.det_slope_v_rad << "\n";
    list("bias_noise_f_hz", p.bias_noise_f_hz);
    list("bias_noise_a2_hz", p.bias_noise_a2_hz);
    out << "bias_line_a " << p.bias_line_a << "\nbias_sens_hz_per_a " << p.bias_sens_hz_per_a << "\n";
    out << "ref_pn_dbc_hz " << p.ref_pn_dbc_hz << "  # an assumption, not a measurement\n";
    return out.str();
}

}  // namespace boxqlock
