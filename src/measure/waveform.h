// ngspice wrdata tables
#pragma once

#include <string>
#include <vector>

namespace probecap::measure {

struct Waveform {
    std::vector<std::string> names;  // vector names, without the time column
    std::vector<double> time;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;  // case-insensitive; throws
};

// Table written by wrdata with wr_singlescale and wr_vecnames set. Throws on a missing
// header, a short row, a garbled number or time that does not increase.
Waveform parse_wrdata(const std::string& text);

}  // namespace probecap::measure
