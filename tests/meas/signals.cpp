// ------------------------------------------------------------------------
// signals.cpp  Synthetic waveforms with known answers
// ------------------------------------------------------------------------

#include "signals.h"

#include "harness.h"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <stdexcept>

namespace signals {

Signal logic(const std::vector<double>& toggles, double edge, double stop, bool start_high)
{
    Signal signal;
    double level = start_high ? high : 0.0;
    signal.time.push_back(0.0);
    signal.value.push_back(level);
    for (const double t : toggles) {
        signal.time.push_back(t - edge / 2);
        signal.value.push_back(level);
        level = high - level;
        signal.time.push_back(t + edge / 2);
        signal.value.push_back(level);
    }
    signal.time.push_back(stop);
    signal.value.push_back(level);
    return signal;
}

std::vector<double> clock_toggles(double first_rise, double period, double high_time, double stop)
{
    std::vector<double> toggles;
    for (double rise = first_rise; rise + high_time < stop; rise += period) {
        toggles.push_back(rise);
        toggles.push_back(rise + high_time);
    }
    return toggles;
}

double sample(const Signal& signal, double t)
{
    const auto after = std::upper_bound(signal.time.begin(), signal.time.end(), t);
    if (after == signal.time.begin())
        return signal.value.front();
    if (after == signal.time.end())
        return signal.value.back();
    const std::size_t k = static_cast<std::size_t>(after - signal.time.begin());
    const double t0 = signal.time[k - 1];
    const double t1 = signal.time[k];
    return signal.value[k - 1] + (signal.value[k] - signal.value[k - 1]) * (t - t0) / (t1 - t0);
}

void write_wrdata(const std::string& path, const std::vector<std::string>& names,
                  const std::vector<Signal>& columns)
{
    std::vector<double> time;
    for (const Signal& column : columns)
        time.insert(time.end(), column.time.begin(), column.time.end());
    std::sort(time.begin(), time.end());
    time.erase(std::unique(time.begin(), time.end()), time.end());

    std::FILE* file = std::fopen(path.c_str(), "w");
    if (file == nullptr)
        throw std::runtime_error(path + ": cannot write");
    std::fprintf(file, " %-15s", "time");
    for (const std::string& name : names)
        std::fprintf(file, " %-15s", name.c_str());
    std::fprintf(file, "\n");
    for (const double t : time) {
        std::fprintf(file, " % .14e", t);
        for (const Signal& column : columns)
            std::fprintf(file, " % .14e", sample(column, t));
        std::fprintf(file, " \n");
    }
    std::fclose(file);
}

void write_text(const std::string& path, const std::string& text)
{
    std::ofstream file(path);
    file << text;
    if (!file)
        throw std::runtime_error(path + ": cannot write");
}

std::string scratch(const std::string& name)
{
    return harness::scratch_folder() + "/" + name;
}

std::string case_file(const std::string& name)
{
    return harness::case_folder() + "/" + name;
}

}  // namespace signals
