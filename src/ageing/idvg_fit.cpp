// Id-Vg extraction
#include "ageing/idvg_fit.h"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <sstream>

#include "util/text.h"

namespace probecap::ageing {

namespace {

std::string volts(double value) {
    return text::number(value, 6) + " V";
}

std::string amps(double value) {
    return text::number(value, 6) + " A";
}

}  // namespace

void check_sweep(const Sweep& sweep, const std::string& what) {
    const std::size_t count = sweep.gate.size();
    if (sweep.current.size() != count)
        throw IdvgError(what + ": sweep has " + std::to_string(count) + " gate points and " +
                        std::to_string(sweep.current.size()) + " currents");
    if (count < 2)
        throw IdvgError(what + ": sweep has " + std::to_string(count) + " points, at least 2 are needed");

    for (std::size_t k = 0; k < count; ++k) {
        if (!std::isfinite(sweep.gate[k]) || sweep.gate[k] < 0)
            throw IdvgError(what + ": gate point " + std::to_string(k) + " is " + text::number(sweep.gate[k], 6));
        if (!std::isfinite(sweep.current[k]) || sweep.current[k] < 0)
            throw IdvgError(what + ": current at " + volts(sweep.gate[k]) + " is " +
                            text::number(sweep.current[k], 6));
        if (k > 0 && sweep.gate[k] <= sweep.gate[k - 1])
            throw IdvgError(what + ": gate falls or repeats from " + volts(sweep.gate[k - 1]) + " to " +
                            volts(sweep.gate[k]));
    }
}

double threshold_at_current(const Sweep& sweep, double target, const std::string& what) {
    check_sweep(sweep, what);
    if (!std::isfinite(target) || target <= 0)
        throw IdvgError(what + ": threshold current " + text::number(target, 6) + " is not positive");

    const std::vector<double>& gate = sweep.gate;
    const std::vector<double>& current = sweep.current;
    if (current.front() >= target)
        throw IdvgError(what + ": curve starts at " + amps(current.front()) + ", already at or above " +
                        amps(target) + " at " + volts(gate.front()));

    // Find the first bracketing pair
    for (std::size_t k = 0; k + 1 < gate.size(); ++k) {
        if (!(current[k] < target && target <= current[k + 1]))
            continue;
        if (current[k] <= 0)
            throw IdvgError(what + ": current at " + volts(gate[k]) +
                            " is zero, so the threshold cannot be interpolated in log |Id|");

        // Interpolate in log current
        const double fraction = std::log(target / current[k]) / std::log(current[k + 1] / current[k]);
        return gate[k] + fraction * (gate[k + 1] - gate[k]);
    }

    throw IdvgError(what + ": curve never reaches " + amps(target) + " (largest " +
                    amps(*std::max_element(current.begin(), current.end())) + " up to " + volts(gate.back()) + ")");
}

SquareLawFit fit_square_law(const Sweep& sweep, double vth, double window_end, const FitLimits& limits,
                            const std::string& what) {
    check_sweep(sweep, what);
    if (!std::isfinite(vth) || !std::isfinite(window_end))
        throw IdvgError(what + ": K window needs a finite Vth and end");
    if (!std::isfinite(limits.window_offset) || limits.window_offset < 0)
        throw IdvgError(what + ": K window offset " + text::number(limits.window_offset, 6) + " is negative");
    if (limits.min_points < 2)
        throw IdvgError(what + ": K fit needs a minimum of at least 2 points, got " +
                        std::to_string(limits.min_points));

    SquareLawFit fit;
    fit.window_start = vth + limits.window_offset;
    fit.window_end = window_end;

    // Collect the window
    std::vector<double> overdrive_squared;
    std::vector<double> current;
    for (std::size_t k = 0; k < sweep.gate.size(); ++k) {
        const double gate = sweep.gate[k];
        if (gate < fit.window_start || gate > fit.window_end)
            continue;
        overdrive_squared.push_back((gate - vth) * (gate - vth));
        current.push_back(sweep.current[k]);
    }
    fit.points = current.size();
    if (fit.points < limits.min_points)
        throw IdvgError(what + ": K window " + volts(fit.window_start) + " to " + volts(fit.window_end) + " holds " +
                        std::to_string(fit.points) + " points, at least " + std::to_string(limits.min_points) +
                        " are needed");

    // Solve the one-column least squares
    const Eigen::Index rows = static_cast<Eigen::Index>(fit.points);
    Eigen::MatrixXd design(rows, 1);
    Eigen::VectorXd measured(rows);
    for (Eigen::Index row = 0; row < rows; ++row) {
        design(row, 0) = overdrive_squared[static_cast<std::size_t>(row)];
        measured(row) = current[static_cast<std::size_t>(row)];
    }
    fit.k = design.colPivHouseholderQr().solve(measured)(0);
    if (!(fit.k > 0))
        throw IdvgError(what + ": fitted K is " + text::number(fit.k, 6) + " A/V^2, not positive");

    // Score the fit
    const double mean = measured.mean();
    const double total = (measured.array() - mean).square().sum();
    const double residual = (measured - design * fit.k).squaredNorm();
    if (!(total > 0))
        throw IdvgError(what + ": current is flat over the K window, so R^2 is undefined");
    fit.r_squared = 1.0 - residual / total;
    if (fit.r_squared < limits.min_r_squared)
        throw IdvgError(what + ": square-law fit has R^2 " + text::number(fit.r_squared, 6) + ", below " +
                        text::number(limits.min_r_squared, 6) + " (K " + text::number(fit.k, 6) + " A/V^2 over " +
                        std::to_string(fit.points) + " points)");
    return fit;
}

ShiftCheck check_vth_shift(double applied_dvth, double fresh_vth, double aged_vth, double tolerance) {
    if (!std::isfinite(applied_dvth) || !std::isfinite(fresh_vth) || !std::isfinite(aged_vth))
        throw IdvgError("Vth shift check needs finite thresholds and dvth");
    if (!std::isfinite(tolerance) || tolerance < 0)
        throw IdvgError("Vth shift tolerance " + text::number(tolerance, 6) + " is negative");

    ShiftCheck check;
    check.applied = applied_dvth;
    check.extracted = aged_vth - fresh_vth;
    check.miss = std::fabs(check.extracted - check.applied);
    check.passed = check.miss <= tolerance;
    return check;
}

std::size_t worst_shift(const std::vector<ShiftCheck>& checks) {
    if (checks.empty())
        throw IdvgError("no Vth shift checks to rank");
    std::size_t worst = 0;
    for (std::size_t k = 1; k < checks.size(); ++k)
        if (checks[k].miss > checks[worst].miss)
            worst = k;
    return worst;
}

std::optional<bool> k_follows_mobility(double k_fresh, double k_aged, double u0_ratio) {
    if (!std::isfinite(k_fresh) || !std::isfinite(k_aged) || k_fresh <= 0 || k_aged <= 0)
        throw IdvgError("K comparison needs positive K, got fresh " + text::number(k_fresh, 6) + " and aged " +
                        text::number(k_aged, 6));
    if (!std::isfinite(u0_ratio) || u0_ratio <= 0)
        throw IdvgError("u0_ratio " + text::number(u0_ratio, 6) + " is not positive");

    if (u0_ratio == 1.0)
        return std::nullopt;
    if (u0_ratio < 1.0)
        return k_aged < k_fresh;
    return k_aged > k_fresh;
}

const std::vector<double>& Table::column(const std::string& name) const {
    const std::string wanted = text::lower(name);
    for (std::size_t k = 0; k < names.size(); ++k)
        if (text::lower(names[k]) == wanted)
            return columns.at(k);

    std::string known;
    for (const std::string& present : names)
        known += (known.empty() ? "" : " ") + present;
    throw IdvgError("table has no column '" + name + "' (it has " + known + ")");
}

Table parse_wrdata(const std::string& text, const std::string& what) {
    std::istringstream stream(text);
    std::string line;
    int line_number = 0;
    Table table;
    bool have_header = false;
    std::size_t rows = 0;

    while (std::getline(stream, line)) {
        ++line_number;
        const std::vector<std::string> fields = text::words(line);
        if (fields.empty())
            continue;
        const std::string where = what + ": wrdata line " + std::to_string(line_number);

        // Read the header of vector names
        if (!have_header) {
            double probe;
            if (text::parse_finite(fields.front(), probe))
                throw IdvgError(where + ": numbers before the header of vector names");
            if (fields.size() < 2)
                throw IdvgError(where + ": header names the sweep and no vector");
            for (std::size_t a = 0; a < fields.size(); ++a)
                for (std::size_t b = a + 1; b < fields.size(); ++b)
                    if (text::lower(fields[a]) == text::lower(fields[b]))
                        throw IdvgError(where + ": header names '" + fields[a] + "' twice");

            table.names = fields;
            table.columns.resize(fields.size());
            have_header = true;
            continue;
        }

        // Read one row
        if (fields.size() != table.names.size())
            throw IdvgError(where + ": " + std::to_string(fields.size()) + " fields, expected " +
                            std::to_string(table.names.size()));
        for (std::size_t k = 0; k < fields.size(); ++k) {
            double value;
            if (!text::parse_finite(fields[k], value))
                throw IdvgError(where + ": bad number '" + fields[k] + "'");
            table.columns[k].push_back(value);
        }
        ++rows;
    }

    if (!have_header)
        throw IdvgError(what + ": wrdata text is empty");
    if (rows == 0)
        throw IdvgError(what + ": wrdata table has a header and no rows");
    return table;
}

}  // namespace probecap::ageing
