// Waveform tables and the timing measurements of the loop benches.
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace wave {

struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;  // columns[0] is time

    const std::vector<double>& column(const std::string& name) const;
};

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

enum class Edge { rising, falling };

// ngspice wrdata output with wr_singlescale and wr_vecnames set.
Table read_table(const std::string& path);
Table parse_table(const std::string& text, const std::string& origin);

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge);

// For each reference edge, the delay to the next output edge, unwrapped
// against the previous one so that a slow drift through a whole period stays
// continuous.
struct PhaseTrack {
    std::vector<double> reference;  // reference edge times
    std::vector<double> delay;      // unwrapped delay to the next output edge
    std::vector<double> period;     // local output period at that edge
    std::vector<double> output;     // every output edge
};

PhaseTrack track_phase(const std::vector<double>& reference_edges, const std::vector<double>& output_edges);

double wrap(double value, double period);  // into (-period/2, period/2]

struct LockFigures {
    double start_error;  // magnitude, modulo one period
    double start_error_signed;
    double hold;         // max - min over the last cycles
    double settled;      // mean delay over the last cycles
    int count_min;
    int count_max;
};

// Output edges in each reference cycle of the track, counted from shift after
// one reference edge to shift after the next. counts[0] is for the cycle that
// ends at the track's second reference edge.
std::vector<int> count_edges(const PhaseTrack& track, double shift);

// The counts of the last cycles come from windows placed half an output period
// away from the settled delay, so an edge that sits on a reference edge and
// wanders by a few ps is not read as a slip.
LockFigures lock_figures(const PhaseTrack& track, int cycles);

// Mean of -v*i between t0 and t1 (source current flows into its + node).
double supply_power(const std::vector<double>& time, const std::vector<double>& volts,
                    const std::vector<double>& amps, double t0, double t1);

// The model's phase-step response, one "step CYCLE ERROR_PS" line a reference
// cycle from cycle 0 on; "note:" lines are passed over. Errors in seconds.
std::vector<double> parse_steps(const std::string& text, const std::string& origin);
std::vector<double> read_steps(const std::string& path);

// Largest difference between the model's and a run's phase error over the
// run's cycles, as a share of the run's initial step.
double step_disagreement(const std::vector<double>& model, const std::vector<double>& run, double period);

// The loop's own share of a run's correction over its first `cycles` reference
// cycles. The free-running drift (ratio/free_hz less the reference period, a
// cycle) alone would carry the first error to first + cycles * drift; what the
// run's last error lies away from that is the loop's. The model's step response
// from the same first error gives the correction the loop should make.
struct LoopShare {
    double error_first;  // signed, against the target delay
    double error_last;   // unwrapped from the first
    double drift;        // a reference cycle
    double drift_only;   // last error from the drift alone
    double loop;         // error_last - drift_only
    double model;        // the model's error change over the same cycles
    double share;        // loop / model, positive when the loop opposes the error
};

LoopShare loop_share(const PhaseTrack& track, double target, double free_hz, int ratio, int cycles,
                     const std::vector<double>& model);

}  // namespace wave
