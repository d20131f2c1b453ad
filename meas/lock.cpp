// ------------------------------------------------------------------------
// lock.cpp  Lock, transistor-cycle and step-response figures
// ------------------------------------------------------------------------

#include "lock.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace meas {

namespace {

std::string at_line(const std::string& path, std::size_t line)
{
    return path + ":" + std::to_string(line) + ": ";
}

std::vector<std::string> split(const std::string& line, char separator)
{
    std::vector<std::string> fields;
    if (separator == ' ') {
        std::istringstream words(line);
        for (std::string word; words >> word;)
            fields.push_back(word);
        return fields;
    }
    std::size_t start = 0;
    while (true) {
        const std::size_t end = line.find(separator, start);
        fields.push_back(line.substr(start, end - start));
        if (end == std::string::npos)
            return fields;
        start = end + 1;
    }
}

bool parse_field(const std::string& text, double& value)
{
    char* end = nullptr;
    errno = 0;
    value = std::strtod(text.c_str(), &end);
    return !text.empty() && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

bool is_blank(const std::string& line)
{
    return line.find_first_not_of(" \t\r") == std::string::npos;
}

// Rows of numbers under a header of names, every row as wide as the header
struct Table {
    std::vector<std::string>         names;
    std::vector<std::vector<double>> rows;

    std::size_t column(const std::string& path, const std::string& name) const
    {
        const auto found = std::find(names.begin(), names.end(), name);
        if (found == names.end())
            throw Error(at_line(path, 1) + "no column named " + name);
        return static_cast<std::size_t>(found - names.begin());
    }
};

Table read_table(const std::string& path, char separator)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open");

    Table table;
    std::string line;
    if (!std::getline(file, line) || is_blank(line))
        throw Error(at_line(path, 1) + "no header");
    table.names = split(line, separator);

    std::size_t number = 1;
    while (std::getline(file, line)) {
        ++number;
        if (is_blank(line))
            continue;
        const std::vector<std::string> fields = split(line, separator);
        if (fields.size() != table.names.size())
            throw Error(at_line(path, number) + "row has " + std::to_string(fields.size())
                        + " fields, header has " + std::to_string(table.names.size()));
        std::vector<double> row(fields.size());
        for (std::size_t k = 0; k < fields.size(); ++k)
            if (!parse_field(fields[k], row[k]))
                throw Error(at_line(path, number) + "field '" + fields[k] + "' is not a number");
        table.rows.push_back(row);
    }
    if (file.bad())
        throw Error(path + ": read error after line " + std::to_string(number));
    if (table.rows.empty())
        throw Error(path + ": no rows under the header");
    return table;
}

}  // namespace

// ------------------------------------------------------------------------
// Codes
// ------------------------------------------------------------------------

std::vector<CodeRecord> read_codes(const std::string& path)
{
    const Table table = read_table(path, ' ');
    const std::size_t time     = table.column(path, "time_s");
    const std::size_t tracking = table.column(path, "tracking");
    const std::size_t word     = table.column(path, "word_lsb");

    std::vector<CodeRecord> records;
    for (std::size_t k = 0; k < table.rows.size(); ++k) {
        const std::vector<double>& row = table.rows[k];
        if (row[tracking] != 0 && row[tracking] != 1)
            throw Error(path + ": row " + std::to_string(k + 1) + ": tracking must be 0 or 1");
        if (!records.empty() && row[time] <= records.back().time)
            throw Error(path + ": row " + std::to_string(k + 1) + ": time does not increase");
        records.push_back(CodeRecord{row[time], row[tracking] == 1, row[word]});
    }
    return records;
}

void attach_codes(std::vector<Cycle>& cycles, const std::vector<CodeRecord>& records)
{
    // Index of the record that follows each reference edge before the next
    std::vector<long> match(cycles.size(), -1);
    for (std::size_t k = 0; k < cycles.size(); ++k) {
        const double from = cycles[k].time;
        double to = 0;
        if (k + 1 < cycles.size())
            to = cycles[k + 1].time;
        else if (k > 0)
            to = from + (from - cycles[k - 1].time);
        else
            continue;

        const auto after = std::upper_bound(records.begin(), records.end(), from,
                                            [](double t, const CodeRecord& r) { return t < r.time; });
        if (after != records.end() && after->time < to)
            match[k] = after - records.begin();
    }

    for (std::size_t k = 0; k < cycles.size(); ++k) {
        cycles[k].tracking  = false;
        cycles[k].code_step = std::nan("");
        if (match[k] < 0)
            continue;
        const CodeRecord& record = records[static_cast<std::size_t>(match[k])];
        cycles[k].tracking = record.tracking;
        if (k + 1 < cycles.size() && match[k + 1] >= 0)
            cycles[k].code_step = records[static_cast<std::size_t>(match[k + 1])].word - record.word;
    }
}

// ------------------------------------------------------------------------
// Lock
// ------------------------------------------------------------------------

std::vector<int> bb_runs(const std::vector<Cycle>& cycles)
{
    std::vector<int> runs(cycles.size(), 1);
    for (std::size_t k = 1; k < cycles.size(); ++k)
        if (cycles[k].bb == cycles[k - 1].bb)
            runs[k] = runs[k - 1] + 1;
    return runs;
}

double phase_slope(const std::vector<Cycle>& cycles, std::size_t first)
{
    const std::size_t count = cycles.size() - first;
    if (first >= cycles.size() || count < 2)
        throw Error("a phase slope needs at least 2 cycles");

    // Times relative to the first cycle keep the sums well conditioned.
    const double origin = cycles[first].time;
    double sum_t = 0, sum_e = 0;
    for (std::size_t k = first; k < cycles.size(); ++k) {
        sum_t += cycles[k].time - origin;
        sum_e += cycles[k].phase_error;
    }
    const double mean_t = sum_t / static_cast<double>(count);
    const double mean_e = sum_e / static_cast<double>(count);
    double sxx = 0, sxy = 0;
    for (std::size_t k = first; k < cycles.size(); ++k) {
        const double dt = cycles[k].time - origin - mean_t;
        sxx += dt * dt;
        sxy += dt * (cycles[k].phase_error - mean_e);
    }
    if (!(sxx > 0))
        throw Error("cycles share one time, so no phase slope");
    return sxy / sxx;
}

// The longest tail of the record in which every cycle tracks, counts N and
// ends a bb run within the limit, and every phase error lies within the band
// of the tail's mean. The phase slope is taken over the last slope_cycles of
// the record, or over the whole of a shorter record with the looser bound,
// and a slope beyond its bound leaves no lock at all. Fewer than three
// cycles show no slope and count as no lock.
Lock held_in_lock(const std::vector<Cycle>& cycles, const LockRule& rule)
{
    const std::vector<int> runs = bb_runs(cycles);
    const std::size_t total = cycles.size();
    if (total < 3)
        return Lock{};
    const bool long_record = total >= rule.slope_cycles;
    const double slope = phase_slope(cycles, long_record ? total - rule.slope_cycles : 0);
    if (std::fabs(slope) >= (long_record ? rule.slope_long : rule.slope_short))
        return Lock{};

    Lock best;
    double sum = 0, sum_square = 0;
    double high = -HUGE_VAL, low = HUGE_VAL;
    for (std::size_t length = 1; length <= total; ++length) {
        const Cycle& cycle = cycles[total - length];
        if (!cycle.tracking || cycle.count != rule.n || runs[total - length] > rule.run_limit)
            break;

        const double e = cycle.phase_error;
        sum += e;
        sum_square += e * e;
        high = std::max(high, e);
        low  = std::min(low, e);
        if (length < 3)
            continue;

        const double mean = sum / static_cast<double>(length);
        if (high - mean > rule.band || mean - low > rule.band)
            continue;

        const double variance = std::max(0.0, sum_square / static_cast<double>(length) - mean * mean);
        best = Lock{length, mean, std::sqrt(variance), slope};
    }
    return best;
}

// ------------------------------------------------------------------------
// Transistor cycles
// ------------------------------------------------------------------------

// bb high means fb late (e > 0), so the DCO must speed up and the filter
// must take capacitance out, which lowers the code.
std::size_t transistor_cycles(const std::vector<Cycle>& cycles, const TransistorRule& rule)
{
    std::size_t good = 0;
    for (const Cycle& cycle : cycles) {
        const double e = cycle.phase_error;
        const bool wrong_bb   = (e > rule.resolution && !cycle.bb) || (e < -rule.resolution && cycle.bb);
        const bool code_right = cycle.bb ? cycle.code_step < 0 : cycle.code_step > 0;
        if (!cycle.tracking || cycle.count != rule.n || std::fabs(e) > rule.window || wrong_bb
            || !code_right)
            break;
        ++good;
    }
    return good;
}

// ------------------------------------------------------------------------
// Step response
// ------------------------------------------------------------------------

std::vector<Cycle> read_cycles(const std::string& path)
{
    const Table table = read_table(path, ',');
    const std::size_t time     = table.column(path, "time_s");
    const std::size_t error    = table.column(path, "phase_error_ps");
    const std::size_t count    = table.column(path, "count");
    const std::size_t bb       = table.column(path, "bb");
    const std::size_t tracking = table.column(path, "tracking");
    const std::size_t step     = table.column(path, "code_step_lsb");

    std::vector<Cycle> cycles;
    for (std::size_t k = 0; k < table.rows.size(); ++k) {
        const std::vector<double>& row = table.rows[k];
        const std::string where = path + ": row " + std::to_string(k + 1) + ": ";
        if ((row[bb] != 0 && row[bb] != 1) || (row[tracking] != 0 && row[tracking] != 1))
            throw Error(where + "bb and tracking must be 0 or 1");
        if (row[count] != std::floor(row[count]) || row[count] < 0)
            throw Error(where + "count must be a whole number");
        if (!cycles.empty() && row[time] <= cycles.back().time)
            throw Error(where + "time does not increase");
        Cycle cycle;
        cycle.time        = row[time];
        cycle.phase_error = row[error] * 1e-12;
        cycle.count       = static_cast<int>(row[count]);
        cycle.bb          = row[bb] == 1;
        cycle.tracking    = row[tracking] == 1;
        cycle.code_step   = row[step];
        cycles.push_back(cycle);
    }
    return cycles;
}

std::vector<double> read_phase_errors(const std::string& path)
{
    const Table table = read_table(path, ',');
    const std::size_t column = table.column(path, "phase_error_ps");
    std::vector<double> errors;
    for (const std::vector<double>& row : table.rows)
        errors.push_back(row[column] * 1e-12);
    return errors;
}

double step_response_error(const std::vector<double>& model, const std::vector<double>& transistor,
                           std::size_t cycles)
{
    if (cycles < 2)
        throw Error("the step responses are compared over at least 2 cycles");
    if (model.size() < cycles || transistor.size() < cycles)
        throw Error("comparison over " + std::to_string(cycles) + " cycles, but the model has "
                    + std::to_string(model.size()) + " and the transistor run "
                    + std::to_string(transistor.size()));
    if (std::fabs(transistor[0]) < 1e-12)
        throw Error("the transistor run's first phase error is under 1 ps, so it shows no step");

    double sum_square = 0;
    for (std::size_t k = 0; k < cycles; ++k) {
        const double difference = model[k] - transistor[k];
        sum_square += difference * difference;
    }
    return 100 * std::sqrt(sum_square / static_cast<double>(cycles)) / std::fabs(transistor[0]);
}

// ------------------------------------------------------------------------
// DCO step lag
// ------------------------------------------------------------------------

namespace {

// t = offset + index * period over the edges inside [from, to]
struct EdgeLine {
    double offset;
    double period;
};

EdgeLine fit_edges(const std::vector<double>& edges, double from, double to, const std::string& name)
{
    double count = 0, sum_k = 0, sum_t = 0;
    for (std::size_t k = 0; k < edges.size(); ++k)
        if (edges[k] >= from && edges[k] <= to) {
            count += 1;
            sum_k += static_cast<double>(k);
            sum_t += edges[k];
        }
    if (count < 3)
        throw Error("the " + name + " window holds " + std::to_string(static_cast<int>(count))
                    + " edges, at least 3 are needed");

    const double mean_k = sum_k / count;
    const double mean_t = sum_t / count;
    double skk = 0, skt = 0;
    for (std::size_t k = 0; k < edges.size(); ++k)
        if (edges[k] >= from && edges[k] <= to) {
            const double dk = static_cast<double>(k) - mean_k;
            skk += dk * dk;
            skt += dk * (edges[k] - mean_t);
        }
    const double period = skt / skk;
    return EdgeLine{mean_t - mean_k * period, period};
}

}  // namespace

StepLag step_lag(const std::vector<double>& edges, double low_from, double low_to, double step,
                 double high_from, double high_to)
{
    if (!(low_from < low_to && low_to <= step && step <= high_from && high_from < high_to))
        throw Error("the step lag needs a low window, the step and a high window in that order");

    const EdgeLine low  = fit_edges(edges, low_from, low_to, "low");
    const EdgeLine high = fit_edges(edges, high_from, high_to, "high");
    if (!(low.period > 0) || !(high.period > 0))
        throw Error("the edges do not advance in time");

    const double frequency_step = 1 / high.period - 1 / low.period;
    if (std::fabs(frequency_step) * low.period < 1e-7)
        throw Error("the periods before and after the step agree within 0.1 ppm, so there is no step");

    // Phase in cycles at the step on the first line, and the second line's
    // phase there less the instant step's
    const double phase_at_step = (step - low.offset) / low.period;
    const double phase_lost    = phase_at_step - (step - high.offset) / high.period;
    return StepLag{low.period, high.period, phase_lost / frequency_step};
}

}  // namespace meas
