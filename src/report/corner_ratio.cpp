// Corner ratio of the findings
#include "report/corner_ratio.h"

#include <map>
#include <optional>
#include <sstream>
#include <tuple>

#include "report/figures.h"
#include "util/text.h"

namespace probecap::report {

namespace {

using PinKey = std::tuple<std::string, std::string, std::string, std::string>;

std::string key_name(const PinKey& key) {
    return std::get<0>(key) + " " + std::get<1>(key) + " " + std::get<2>(key) + " " + std::get<3>(key);
}

struct PinCorners {
    std::optional<std::vector<double>> at_corner;
    std::optional<std::vector<double>> at_base;
};

std::string ratio_text(double ratio) { return text::number(ratio, 3, 'f'); }

}  // namespace

std::string pair_heading(const CornerPair& pair) { return pair.corner + " over " + pair.base; }

double corner_ratio(double at_corner, double at_base) {
    if (!positive_finite(at_corner) || !positive_finite(at_base))
        throw FindingsError("ratio of " + text::number(at_corner, 6) + " to " + text::number(at_base, 6) +
                            " fF, which must both be positive");
    return at_corner / at_base;
}

std::vector<RatioRow> ratio_rows(const std::vector<CornerValues>& values, const CornerPair& pair) {
    if (pair.corner == pair.base) throw FindingsError("ratio of " + pair.corner + " over itself");

    // gather both corners of each pin and edge
    std::vector<PinKey> order;
    std::map<PinKey, PinCorners> pins;
    for (const auto& entry : values) {
        if (entry.corner != pair.corner && entry.corner != pair.base) continue;
        const PinKey key{entry.library, entry.cell, entry.pin, entry.edge};
        if (!pins.count(key)) order.push_back(key);
        auto& slot = entry.corner == pair.corner ? pins[key].at_corner : pins[key].at_base;
        if (slot) throw FindingsError(key_name(key) + " has two values at " + entry.corner);
        slot = entry.values;
    }

    std::vector<RatioRow> rows;
    for (const auto& key : order) {
        const PinCorners& corners = pins.at(key);
        if (!corners.at_corner) throw FindingsError(key_name(key) + " has no value at " + pair.corner);
        if (!corners.at_base) throw FindingsError(key_name(key) + " has no value at " + pair.base);
        if (corners.at_corner->size() != corners.at_base->size() || corners.at_base->empty())
            throw FindingsError(key_name(key) + " has " + std::to_string(corners.at_corner->size()) +
                                " sources at " + pair.corner + " and " + std::to_string(corners.at_base->size()) +
                                " at " + pair.base);

        RatioRow row{std::get<0>(key), std::get<1>(key), std::get<2>(key), std::get<3>(key), {}};
        for (std::size_t source = 0; source < corners.at_base->size(); ++source) {
            try {
                row.ratios.push_back(corner_ratio(corners.at_corner->at(source), corners.at_base->at(source)));
            } catch (const FindingsError& error) {
                throw FindingsError(key_name(key) + " source " + std::to_string(source + 1) + ": " + error.what());
            }
        }
        rows.push_back(row);
    }
    return rows;
}

std::vector<RatioMedians> ratio_medians(const std::vector<RatioRow>& rows) {
    if (rows.empty()) throw FindingsError("ratio medians of no rows");

    // group the ratios by library and source
    std::vector<std::string> libraries;
    std::map<std::string, std::vector<std::vector<double>>> columns;
    for (const auto& row : rows) {
        if (!columns.count(row.library)) {
            libraries.push_back(row.library);
            columns[row.library].resize(row.ratios.size());
        }
        auto& library = columns.at(row.library);
        if (library.size() != row.ratios.size())
            throw FindingsError(row.library + " " + row.cell + " " + row.pin + " " + row.edge +
                                ": another number of sources than the library's other rows");
        for (std::size_t source = 0; source < row.ratios.size(); ++source) library[source].push_back(row.ratios[source]);
    }

    std::vector<RatioMedians> medians;
    for (const auto& library : libraries) {
        RatioMedians entry{library, columns.at(library).front().size(), {}};
        for (const auto& column : columns.at(library)) entry.medians.push_back(median(column));
        medians.push_back(entry);
    }
    return medians;
}

std::string ratio_markdown(const CornerPair& pair, const std::string& introduction,
                           const std::vector<std::string>& sources, const std::vector<RatioRow>& rows) {
    for (const auto& row : rows)
        if (row.ratios.size() != sources.size())
            throw FindingsError(row.library + " " + row.cell + " " + row.pin + " " + row.edge + " holds " +
                                std::to_string(row.ratios.size()) + " ratios for " + std::to_string(sources.size()) +
                                " sources");
    std::ostringstream out;
    out << "## " << pair_heading(pair) << "\n\n" << introduction << "\n\n";

    // write the medians
    std::string header, median_header, rule;
    for (const auto& source : sources) {
        header += " " + source + " |";
        median_header += " median " + source + " |";
        rule += " ---: |";
    }
    out << "| library | rows |" << median_header << "\n| --- | ---: |" << rule << "\n";
    const std::vector<RatioMedians> medians = ratio_medians(rows);
    for (const auto& entry : medians) {
        out << "| " << entry.library << " | " << entry.rows << " |";
        for (double value : entry.medians) out << " " << ratio_text(value) << " |";
        out << "\n";
    }

    // write one table per library
    for (const auto& entry : medians) {
        out << "\n### " << entry.library << ", " << pair_heading(pair) << "\n\n";
        out << "| cell | pin | edge |" << header << "\n| --- | --- | --- |" << rule << "\n";
        for (const auto& row : rows) {
            if (row.library != entry.library) continue;
            out << "| " << row.cell << " | " << row.pin << " | " << row.edge << " |";
            for (double value : row.ratios) out << " " << ratio_text(value) << " |";
            out << "\n";
        }
    }
    return out.str();
}

}  // namespace probecap::report
