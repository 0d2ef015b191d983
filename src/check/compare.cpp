// Bound and comparison of the direct check
#include "check/compare.h"

#include <algorithm>
#include <cmath>

#include <toml++/toml.hpp>

#include "app/commands.h"

namespace probecap::check {

Bound parse_bound(const std::string& text, const std::string& source) {
    toml::table root;
    try {
        root = toml::parse(text, source);
    } catch (const toml::parse_error& error) {
        throw CheckError(source + ": " + std::string(error.description()));
    }

    const auto percent = root["capacitance"]["direct_bound_pct"].value<double>();
    const auto femtofarads = root["capacitance"]["direct_bound_ff"].value<double>();
    if (!percent) throw CheckError(source + ": [capacitance] has no number direct_bound_pct");
    if (!femtofarads) throw CheckError(source + ": [capacitance] has no number direct_bound_ff");
    if (!(*percent >= 0 && *femtofarads >= 0 && *percent + *femtofarads > 0))
        throw CheckError(source + ": direct bounds must not be negative, and one must be positive");
    return {*percent, *femtofarads};
}

Bound read_bound(const std::filesystem::path& path) {
    return parse_bound(app::read_file(path), path.string());
}

Comparison compare_value(double written, double direct, const Bound& bound) {
    if (!std::isfinite(written) || !std::isfinite(direct))
        throw CheckError("cannot compare non-finite capacitance values");

    Comparison result;
    result.written = written;
    result.direct = direct;
    result.error = written - direct;
    result.error_percent = direct != 0 ? 100 * result.error / std::fabs(direct) : (result.error == 0 ? 0 : INFINITY);
    result.bound = std::max(bound.percent / 100 * std::fabs(direct), bound.femtofarads);
    result.margin = result.bound - std::fabs(result.error);
    result.pass = std::fabs(result.error) <= result.bound;
    return result;
}

std::size_t worst_comparison(const std::vector<Comparison>& comparisons) {
    if (comparisons.empty()) throw CheckError("no comparison to pick the worst from");

    auto ratio = [](const Comparison& comparison) {
        return comparison.bound > 0 ? std::fabs(comparison.error) / comparison.bound : INFINITY;
    };
    std::size_t worst = 0;
    for (std::size_t index = 1; index < comparisons.size(); ++index)
        if (ratio(comparisons[index]) > ratio(comparisons[worst])) worst = index;
    return worst;
}

}  // namespace probecap::check
