// ngspice wrdata reader
#include "measure/waveform.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <sstream>

#include "measure/charge.h"
#include "util/text.h"

namespace probecap::measure {

namespace {


std::vector<std::string> split_fields(const std::string& line) {
    std::vector<std::string> fields;
    std::istringstream stream(line);
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

}  // namespace

const std::vector<double>& Waveform::column(const std::string& name) const {
    std::string wanted = text::lower(name);
    for (std::size_t k = 0; k < names.size(); ++k)
        if (text::lower(names[k]) == wanted)
            return columns.at(k);
    throw MeasureError("waveform has no vector '" + name + "'");
}

Waveform parse_wrdata(const std::string& text) {
    std::istringstream stream(text);
    std::string line;
    int line_number = 0;
    Waveform waveform;
    bool have_header = false;

    while (std::getline(stream, line)) {
        ++line_number;
        std::vector<std::string> fields = split_fields(line);
        if (fields.empty())
            continue;

        // Read the header of vector names
        if (!have_header) {
            double probe;
            if (text::parse_finite(fields.front(), probe))
                throw MeasureError("wrdata line " + std::to_string(line_number) +
                                         ": numbers before the header of vector names");
            if (text::lower(fields.front()) != "time")
                throw MeasureError("wrdata line " + std::to_string(line_number) +
                                         ": scale is '" + fields.front() + "', expected time");
            if (fields.size() < 2)
                throw MeasureError("wrdata line " + std::to_string(line_number) +
                                         ": header names no vector");

            waveform.names.assign(fields.begin() + 1, fields.end());
            for (std::size_t a = 0; a < waveform.names.size(); ++a)
                for (std::size_t b = a + 1; b < waveform.names.size(); ++b)
                    if (text::lower(waveform.names[a]) == text::lower(waveform.names[b]))
                        throw MeasureError("wrdata header names '" + waveform.names[a] +
                                                 "' twice");
            waveform.columns.resize(waveform.names.size());
            have_header = true;
            continue;
        }

        // Read one row of samples
        if (fields.size() != waveform.names.size() + 1)
            throw MeasureError("wrdata line " + std::to_string(line_number) + ": " +
                                     std::to_string(fields.size()) + " fields, expected " +
                                     std::to_string(waveform.names.size() + 1));
        std::vector<double> row(fields.size());
        for (std::size_t k = 0; k < fields.size(); ++k)
            if (!text::parse_finite(fields[k], row[k]))
                throw MeasureError("wrdata line " + std::to_string(line_number) +
                                         ": bad number '" + fields[k] + "'");

        // Accept a repeated time point because ngspice can write one at a breakpoint
        if (!waveform.time.empty() && row[0] < waveform.time.back())
            throw MeasureError("wrdata line " + std::to_string(line_number) +
                                     ": time " + fields[0] + " is before the previous row");

        waveform.time.push_back(row[0]);
        for (std::size_t k = 1; k < row.size(); ++k)
            waveform.columns[k - 1].push_back(row[k]);
    }

    if (!have_header)
        throw MeasureError("wrdata text is empty");
    if (waveform.time.size() < 2)
        throw MeasureError("wrdata table has " + std::to_string(waveform.time.size()) +
                                 " rows, at least 2 are needed");
    return waveform;
}

}  // namespace probecap::measure
