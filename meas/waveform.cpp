// ------------------------------------------------------------------------
// waveform.cpp  Reader for ngspice wrdata tables
// ------------------------------------------------------------------------

#include "waveform.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>

namespace meas {

namespace {

std::string at_line(const std::string& path, std::size_t line)
{
    return path + ":" + std::to_string(line) + ": ";
}

bool is_space(char c)
{
    return std::isspace(static_cast<unsigned char>(c)) != 0;
}

bool is_blank(const std::string& line)
{
    return std::all_of(line.begin(), line.end(), is_space);
}

std::vector<std::string> split_words(const std::string& line)
{
    std::vector<std::string> words;
    std::size_t pos = 0;
    while (pos < line.size()) {
        while (pos < line.size() && is_space(line[pos]))
            ++pos;
        std::size_t end = pos;
        while (end < line.size() && !is_space(line[end]))
            ++end;
        if (end > pos)
            words.push_back(line.substr(pos, end - pos));
        pos = end;
    }
    return words;
}

// Returns false on a field that is not a finite number, leaving bad_field set.
bool parse_row(const std::string& line, std::vector<double>& fields, std::string& bad_field)
{
    fields.clear();
    const char* p = line.c_str();
    while (true) {
        while (*p != '\0' && is_space(*p))
            ++p;
        if (*p == '\0')
            return true;

        const char* start = p;
        while (*p != '\0' && !is_space(*p))
            ++p;

        char* end = nullptr;
        const double value = std::strtod(start, &end);
        if (end != p || !std::isfinite(value)) {
            bad_field.assign(start, p);
            return false;
        }
        fields.push_back(value);
    }
}

}  // namespace

Trace Waveform::trace(const std::string& name) const
{
    const auto column = columns.find(name);
    if (column == columns.end())
        throw Error("signal " + name + " was not read");
    return Trace{time, column->second};
}

Waveform read_wrdata(const std::string& path, const std::vector<std::string>& names, const std::string& scale)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open");

    // header of vector names
    std::string line;
    if (!std::getline(file, line))
        throw Error(at_line(path, 1) + "empty file, expected a header of vector names");
    const std::vector<std::string> header = split_words(line);
    if (header.empty() || header[0] != scale)
        throw Error(at_line(path, 1) + "first column is not " + scale + " "
                    "(write it with wr_singlescale and wr_vecnames set)");

    // requested columns
    Waveform wave;
    std::vector<std::size_t>          index;
    std::vector<std::vector<double>*> kept;
    for (const std::string& name : names) {
        const auto found = std::find(header.begin() + 1, header.end(), name);
        if (found == header.end())
            throw Error(at_line(path, 1) + "no column named " + name);
        if (wave.columns.count(name) != 0)
            continue;
        index.push_back(static_cast<std::size_t>(found - header.begin()));
        kept.push_back(&wave.columns[name]);
    }

    // rows
    std::vector<double> fields;
    std::string         bad_field;
    std::size_t         line_number = 1;
    while (std::getline(file, line)) {
        ++line_number;
        if (is_blank(line))
            continue;

        if (!parse_row(line, fields, bad_field))
            throw Error(at_line(path, line_number) + "field '" + bad_field + "' is not a number");
        if (fields.size() != header.size())
            throw Error(at_line(path, line_number) + "row has " + std::to_string(fields.size())
                        + " fields, header has " + std::to_string(header.size()));
        if (!wave.time.empty() && fields[0] < wave.time.back())
            throw Error(at_line(path, line_number) + "time goes backwards");

        wave.time.push_back(fields[0]);
        for (std::size_t k = 0; k < kept.size(); ++k)
            kept[k]->push_back(fields[index[k]]);
    }
    if (file.bad())
        throw Error(path + ": read error after line " + std::to_string(line_number));
    if (wave.time.size() < 2)
        throw Error(path + ": record has " + std::to_string(wave.time.size())
                    + " rows, at least 2 are needed");

    return wave;
}

}  // namespace meas
