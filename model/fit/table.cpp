// ------------------------------------------------------------------------
// table.cpp  Readers of wrdata tables and figure files
// ------------------------------------------------------------------------

#include "table.h"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace fit {

namespace {

std::vector<std::string> split_words(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

bool parse_number(const std::string& word, double& value)
{
    char* end = nullptr;
    value = std::strtod(word.c_str(), &end);
    return end != word.c_str() && *end == '\0' && std::isfinite(value);
}

std::string where(const std::string& path, std::size_t line)
{
    return path + ":" + std::to_string(line) + ": ";
}

}  // namespace

const std::vector<double>& Table::column(const std::string& name) const
{
    const auto found = columns.find(name);
    if (found == columns.end())
        throw Error(path + ": no column " + name);
    return found->second;
}

Table read_wrdata(const std::string& path, const std::vector<std::string>& names)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot read " + path);

    Table table;
    table.path = path;
    std::vector<std::string> header;
    std::string line;
    std::size_t number = 0;

    // header
    while (header.empty() && std::getline(file, line)) {
        ++number;
        header = split_words(line);
    }
    if (header.size() < 2)
        throw Error(path + ": no header of signal names");

    std::vector<int> wanted(header.size(), -1);
    for (std::size_t i = 0; i < names.size(); ++i) {
        bool found = false;
        for (std::size_t j = 1; j < header.size(); ++j)
            if (header[j] == names[i]) {
                wanted[j] = static_cast<int>(i);
                found     = true;
            }
        if (!found)
            throw Error(path + ": no column " + names[i]);
        table.columns[names[i]];
    }

    // rows
    std::vector<double> row;
    while (std::getline(file, line)) {
        ++number;
        const std::vector<std::string> words = split_words(line);
        if (words.empty())
            continue;
        if (words.size() != header.size())
            throw Error(where(path, number) + std::to_string(words.size()) + " fields, expected " +
                        std::to_string(header.size()));
        row.resize(words.size());
        for (std::size_t j = 0; j < words.size(); ++j)
            if (!parse_number(words[j], row[j]))
                throw Error(where(path, number) + "not a number: '" + words[j] + "'");
        if (!table.time.empty() && row[0] < table.time.back())
            throw Error(where(path, number) + "time runs backwards");
        table.time.push_back(row[0]);
        for (std::size_t j = 1; j < row.size(); ++j)
            if (wanted[j] >= 0)
                table.columns[names[static_cast<std::size_t>(wanted[j])]].push_back(row[j]);
    }
    if (table.time.size() < 2)
        throw Error(path + ": fewer than two rows");
    return table;
}

Figures read_figures(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot read " + path);

    Figures figures;
    std::string line;
    while (std::getline(file, line)) {
        const std::vector<std::string> words = split_words(line);
        double value = 0.0;
        if (words.size() == 3 && words[1] == "=" && parse_number(words[2], value))
            figures[words[0]] = value;
    }
    return figures;
}

double figure(const Figures& figures, const std::string& name, const std::string& source)
{
    const auto found = figures.find(name);
    if (found == figures.end())
        throw Error(source + ": no figure " + name);
    return found->second;
}

}  // namespace fit
