// Corner ratio of the findings
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace probecap::report {

// Each pin and edge's value at corner over its value at base
struct CornerPair {
    std::string corner;  // ff_100C_1v95
    std::string base;    // tt_025C_1v80
};

// "ff_100C_1v95 over tt_025C_1v80"
std::string pair_heading(const CornerPair& pair);

// One pin and edge at one corner, one value per source, in fF
struct CornerValues {
    std::string library;  // short name
    std::string corner;
    std::string cell;     // short name
    std::string pin;
    std::string edge;     // rise or fall
    std::vector<double> values;
};

struct RatioRow {
    std::string library;
    std::string cell;
    std::string pin;
    std::string edge;
    std::vector<double> ratios;  // one per source
};

// Throws FindingsError unless both values are positive and finite.
double corner_ratio(double at_corner, double at_base);

// Rows in the order in which the pins and edges first appear; values at other corners are
// ignored. Throws FindingsError naming the library, cell, pin, edge and corner when a pin has a
// value at one corner of the pair only or twice at one corner, a different number of sources at
// each, or a value that is not positive and finite.
std::vector<RatioRow> ratio_rows(const std::vector<CornerValues>& values, const CornerPair& pair);

struct RatioMedians {
    std::string library;
    std::size_t rows = 0;
    std::vector<double> medians;  // one per source
};

// Medians of each library, in the order of the rows; throws FindingsError on an empty list.
std::vector<RatioMedians> ratio_medians(const std::vector<RatioRow>& rows);

// Report section: heading, introduction, a table of the medians and one table per library with
// a column per source. Throws FindingsError when a row does not hold one ratio per source.
std::string ratio_markdown(const CornerPair& pair, const std::string& introduction,
                           const std::vector<std::string>& sources, const std::vector<RatioRow>& rows);

}  // namespace probecap::report
