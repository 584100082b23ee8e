#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <numeric>
#include <sstream>

namespace wave {

const std::vector<double>& Table::column(const std::string& name) const {
    for (size_t k = 0; k < names.size(); ++k)
        if (names[k] == name) return columns[k];
    throw MeasureError("no column '" + name + "' in the waveform table");
}

Table read_table(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw MeasureError("can't open waveform table " + path);
    std::stringstream text;
    text << file.rdbuf();
    return parse_table(text.str(), path);
}

static bool parse_number(const std::string& word, double& value) {
    char* end = nullptr;
    value = std::strtod(word.c_str(), &end);
    return end && *end == '\0' && std::isfinite(value);
}

Table parse_table(const std::string& text, const std::string& origin) {
    std::istringstream lines(text);
    std::string line;
    Table table;
    size_t number = 0;
    while (std::getline(lines, line)) {
        ++number;
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;) fields.push_back(word);
        if (fields.empty()) continue;
        if (table.names.empty()) {
            double unused;
            if (parse_number(fields[0], unused))
                throw MeasureError(origin + ": the first line holds numbers, not column names");
            table.names = fields;
            table.columns.assign(fields.size(), {});
            continue;
        }
        if (fields.size() != table.names.size())
            throw MeasureError(origin + ":" + std::to_string(number) + ": " + std::to_string(fields.size()) +
                               " fields where the header names " + std::to_string(table.names.size()));
        for (size_t k = 0; k < fields.size(); ++k) {
            double value;
            if (!parse_number(fields[k], value))
                throw MeasureError(origin + ":" + std::to_string(number) + ": '" + fields[k] + "' is not a number");
            table.columns[k].push_back(value);
        }
        auto& time = table.columns[0];
        if (time.size() > 1 && time.back() < time[time.size() - 2])
            throw MeasureError(origin + ":" + std::to_string(number) + ": time runs backwards");
    }
    if (table.names.empty() || table.columns[0].size() < 2)
        throw MeasureError(origin + ": the waveform table holds no data");
    return table;
}

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge) {
    if (time.size() != value.size()) throw MeasureError("time and value differ in length");
    std::vector<double> found;
    for (size_t k = 1; k < time.size(); ++k) {
        double a = value[k - 1] - level, b = value[k] - level;
        bool hit = edge == Edge::rising ? (a < 0 && b >= 0) : (a > 0 && b <= 0);
        if (!hit) continue;
        double fraction = a / (a - b);
        found.push_back(time[k - 1] + fraction * (time[k] - time[k - 1]));
    }
    return found;
}

double wrap(double value, double period) {
    if (!(period > 0)) throw MeasureError("a period must be positive");
    double turned = std::fmod(value, period);
    if (turned > period / 2) turned -= period;
    if (turned <= -period / 2) turned += period;
    return turned;
}

PhaseTrack track_phase(const std::vector<double>& reference_edges, const std::vector<double>& output_edges) {
    PhaseTrack track;
    track.output = output_edges;
    size_t next = 0;
    for (size_t k = 0; k < reference_edges.size(); ++k) {
        double edge = reference_edges[k];
        while (next < output_edges.size() && output_edges[next] <= edge) ++next;
        if (next + 1 >= output_edges.size()) break;
        double delay = output_edges[next] - edge;
        double period = output_edges[next + 1] - output_edges[next];
        if (!track.delay.empty()) {
            double step = wrap(delay - track.delay.back(), period);
            delay = track.delay.back() + step;
        }
        track.reference.push_back(edge);
        track.delay.push_back(delay);
        track.period.push_back(period);
    }
    return track;
}

std::vector<int> count_edges(const PhaseTrack& track, double shift) {
    std::vector<int> counts;
    auto after = [&](double t) {
        return std::upper_bound(track.output.begin(), track.output.end(), t) - track.output.begin();
    };
    for (size_t k = 1; k < track.reference.size(); ++k) {
        double stop = track.reference[k] + shift;
        if (track.output.empty() || stop > track.output.back())
            throw MeasureError("the output ends before the count window of reference edge " + std::to_string(k));
        counts.push_back(static_cast<int>(after(stop) - after(track.reference[k - 1] + shift)));
    }
    return counts;
}

LockFigures lock_figures(const PhaseTrack& track, int cycles) {
    if (cycles < 1) throw MeasureError("at least one cycle is needed");
    size_t edges = static_cast<size_t>(cycles) + 1;
    if (track.delay.size() < edges)
        throw MeasureError("only " + std::to_string(track.delay.size()) + " reference edges with an output edge after them; " +
                           std::to_string(edges) + " are needed");
    auto first = track.delay.end() - static_cast<long>(edges);
    LockFigures figures{};
    figures.settled = std::accumulate(first, track.delay.end(), 0.0) / static_cast<double>(edges);
    auto [low, high] = std::minmax_element(first, track.delay.end());
    figures.hold = *high - *low;
    figures.start_error_signed = wrap(track.delay.front() - figures.settled, track.period.front());
    figures.start_error = std::fabs(figures.start_error_signed);
    // Count windows start half a period away from the settled output edge
    double shift = wrap(figures.settled - track.period.back() / 2, track.period.back());
    auto all = count_edges(track, shift);
    auto counts = std::vector<int>(all.end() - static_cast<long>(cycles), all.end());
    auto [fewest, most] = std::minmax_element(counts.begin(), counts.end());
    figures.count_min = *fewest;
    figures.count_max = *most;
    return figures;
}

double supply_power(const std::vector<double>& time, const std::vector<double>& volts,
                    const std::vector<double>& amps, double t0, double t1) {
    if (time.size() != volts.size() || time.size() != amps.size()) throw MeasureError("supply columns differ in length");
    if (!(t1 > t0)) throw MeasureError("the power window is empty");
    if (t0 < time.front() || t1 > time.back()) throw MeasureError("the power window lies outside the waveform");
    double energy = 0;
    for (size_t k = 1; k < time.size(); ++k) {
        double a = std::max(time[k - 1], t0), b = std::min(time[k], t1);
        if (b <= a) continue;
        double span = time[k] - time[k - 1];
        auto at = [&](double t) {
            double fraction = (t - time[k - 1]) / span;
            double v = volts[k - 1] + fraction * (volts[k] - volts[k - 1]);
            double i = amps[k - 1] + fraction * (amps[k] - amps[k - 1]);
            return -v * i;
        };
        energy += 0.5 * (at(a) + at(b)) * (b - a);
    }
    return energy / (t1 - t0);
}

std::vector<double> read_steps(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw MeasureError("can't open step response " + path);
    std::stringstream text;
    text << file.rdbuf();
    return parse_steps(text.str(), path);
}

std::vector<double> parse_steps(const std::string& text, const std::string& origin) {
    std::istringstream lines(text);
    std::string line;
    std::vector<double> errors;
    size_t number = 0;
    while (std::getline(lines, line)) {
        ++number;
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;) fields.push_back(word);
        if (fields.empty() || fields[0] == "note:") continue;
        std::string where = origin + ":" + std::to_string(number) + ": ";
        double cycle, error;
        if (fields.size() != 3 || fields[0] != "step" || !parse_number(fields[1], cycle) || !parse_number(fields[2], error))
            throw MeasureError(where + "not a line 'step CYCLE ERROR_PS'");
        if (cycle != static_cast<double>(errors.size()))
            throw MeasureError(where + "cycle " + fields[1] + " where " + std::to_string(errors.size()) + " comes next");
        errors.push_back(error * 1e-12);
    }
    if (errors.size() < 2) throw MeasureError(origin + ": the step response holds fewer than two cycles");
    return errors;
}

double step_disagreement(const std::vector<double>& model, const std::vector<double>& run, double period) {
    if (run.size() < 2) throw MeasureError("the run's step response holds fewer than two cycles");
    if (model.size() < run.size())
        throw MeasureError("the model gives " + std::to_string(model.size()) + " cycles of the step response, the run " +
                           std::to_string(run.size()));
    // A share of a step under 1 ps would only measure the crossings' rounding.
    double step = std::fabs(run.front());
    if (!(step >= 1e-12)) throw MeasureError("the run starts with no phase step");
    // Errors a whole VCO period apart are the same phase, and the model may print its start wrapped.
    double worst = 0;
    for (size_t k = 0; k < run.size(); ++k) worst = std::max(worst, std::fabs(wrap(model[k] - run[k], period)));
    return worst / step;
}

LoopShare loop_share(const PhaseTrack& track, double target, double free_hz, int ratio, int cycles,
                     const std::vector<double>& model) {
    if (cycles < 1) throw MeasureError("at least one cycle is needed");
    size_t last = static_cast<size_t>(cycles);
    if (track.delay.size() <= last)
        throw MeasureError("only " + std::to_string(track.delay.size()) + " reference edges with an output edge after them; " +
                           std::to_string(last + 1) + " are needed");
    if (model.size() <= last)
        throw MeasureError("the model gives " + std::to_string(model.size()) + " cycles of the step response, " +
                           std::to_string(last + 1) + " are needed");
    if (ratio < 1) throw MeasureError("the division ratio must be positive");
    double reference_period = (track.reference[last] - track.reference.front()) / static_cast<double>(cycles);
    // A free-running frequency more than 5 % off N fref is a wrong column or unit, not a QVCO near lock.
    double locked = ratio / reference_period;
    if (!(std::fabs(free_hz / locked - 1) < 0.05))
        throw MeasureError("a free-running frequency of " + std::to_string(free_hz) + " Hz lies far from " +
                           std::to_string(locked) + " Hz");

    LoopShare share{};
    share.error_first = wrap(track.delay.front() - target, track.period.front());
    share.error_last = share.error_first + track.delay[last] - track.delay.front();
    share.drift = ratio / free_hz - reference_period;
    share.drift_only = share.error_first + cycles * share.drift;
    share.loop = share.error_last - share.drift_only;

    // The model must start from the run's own first error, so that both answer the same step.
    if (std::fabs(wrap(model.front() - share.error_first, track.period.front())) > 1e-12)
        throw MeasureError("the model's step starts at " + std::to_string(model.front() * 1e12) + " ps, the run at " +
                           std::to_string(share.error_first * 1e12) + " ps");
    share.model = model[last] - model.front();
    if (!(std::fabs(share.model) >= 1e-12) || share.model * share.error_first > 0)
        throw MeasureError("the model corrects a step of " + std::to_string(share.error_first * 1e12) + " ps by " +
                           std::to_string(share.model * 1e12) + " ps, so no share of it can be judged");
    share.share = share.loop / share.model;
    return share;
}

}  // namespace wave
