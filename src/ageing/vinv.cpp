// Inversion voltage
#include "ageing/vinv.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>

#include "util/text.h"

namespace probecap::ageing {

namespace {

void require_finite(double value, const std::string& what) {
    if (!std::isfinite(value)) throw VinvError(what + " is not finite");
}

void require_positive(double value, const std::string& what) {
    require_finite(value, what);
    if (value <= 0) throw VinvError(what + " = " + text::number(value, 6) + " is not positive");
}

std::string millivolts(double volts) {
    return text::number(volts * 1e3, 2, 'f') + " mV";
}

// A branch between two nodes. While it is homogeneous it is built from one unit device as
// series stages of parallel copies, so its K is unit K x parallel / series.
struct Edge {
    std::string a, b;  // lower case
    std::vector<std::string> instances;
    double k = 0;
    double vth = 0;
    bool homogeneous = true;
    DeviceStrength unit;
    std::string size;
    long series = 1;
    long parallel = 1;
    long devices = 1;
    bool single_stage = true;
    std::string reason;
    bool alive = true;
};

bool joins(const Edge& edge, const std::string& x, const std::string& y) {
    return (edge.a == x && edge.b == y) || (edge.a == y && edge.b == x);
}

const std::string& far_end(const Edge& edge, const std::string& node) {
    return edge.a == node ? edge.b : edge.a;
}

std::string names_of(const Edge& edge) {
    std::string names;
    for (const auto& instance : edge.instances) names += (names.empty() ? "" : "+") + instance;
    return names;
}

std::string describe(const Edge& edge) {
    return names_of(edge) + (edge.homogeneous ? " " + edge.size : "");
}

std::string form_of(const Edge& edge) {
    const std::string count = std::to_string(edge.devices);
    if (edge.devices == 1) return "1";
    if (edge.homogeneous && edge.series == 1) return count + " in parallel";
    if (edge.homogeneous && edge.parallel == 1) return count + " in series";
    if (!edge.homogeneous && edge.single_stage) return count + " in parallel";
    return count + " in series-parallel";
}

bool same_unit(const Edge& first, const Edge& second) {
    return first.homogeneous && second.homogeneous && first.size == second.size &&
           first.unit.k == second.unit.k && first.unit.vth == second.unit.vth;
}

void join_instances(Edge& into, const Edge& from) {
    into.instances.insert(into.instances.end(), from.instances.begin(), from.instances.end());
    into.devices += from.devices;
    if (into.reason.empty()) into.reason = from.reason;
}

// Merge second into first, both between the same two nodes
void merge_parallel(Edge& first, const Edge& second, double vth_tolerance) {
    const double difference = std::fabs(first.vth - second.vth);
    if (first.reason.empty() && second.reason.empty() && difference > vth_tolerance)
        first.reason = "parallel devices differ in |Vth| by " + millivolts(difference) + ", past " +
                       millivolts(vth_tolerance) + " (" + describe(first) + ", " + describe(second) + ")";

    if (same_unit(first, second) && first.series == second.series) {
        first.parallel += second.parallel;
        first.k = first.unit.k * static_cast<double>(first.parallel) / static_cast<double>(first.series);
    } else {
        first.homogeneous = false;
        first.vth = (first.k * first.vth + second.k * second.vth) / (first.k + second.k);
        first.k += second.k;
    }
    first.single_stage = first.single_stage && second.single_stage;
    join_instances(first, second);
}

// Merge second into first through their shared node, leaving first between the far ends
void merge_series(Edge& first, const Edge& second, const std::string& shared) {
    const std::string far_first = far_end(first, shared);
    const std::string far_second = far_end(second, shared);

    if (first.reason.empty() && second.reason.empty()) {
        if (!same_unit(first, second) || first.parallel != second.parallel) {
            const bool sizes_agree = first.homogeneous && second.homogeneous && first.size == second.size &&
                                     first.parallel == second.parallel;
            first.reason = std::string(sizes_agree ? "series devices differ in strength" : "series devices differ") +
                           " (" + describe(first) + ", " + describe(second) + ")";
        }
    }

    if (first.reason.empty() && second.reason.empty()) {
        first.series += second.series;
        first.k = first.unit.k * static_cast<double>(first.parallel) / static_cast<double>(first.series);
    }
    first.single_stage = false;
    first.a = far_first;
    first.b = far_second;
    join_instances(first, second);
}

std::map<std::string, std::vector<std::size_t>> edges_at(const std::vector<Edge>& edges) {
    std::map<std::string, std::vector<std::size_t>> at;
    for (std::size_t i = 0; i < edges.size(); ++i) {
        if (!edges[i].alive) continue;
        at[edges[i].a].push_back(i);
        at[edges[i].b].push_back(i);
    }
    return at;
}

bool connected(const std::vector<Edge>& edges, const std::string& from, const std::string& to) {
    std::set<std::string> reached = {from};
    std::vector<std::string> pending = {from};
    const auto at = edges_at(edges);
    while (!pending.empty()) {
        const std::string node = pending.back();
        pending.pop_back();
        const auto found = at.find(node);
        if (found == at.end()) continue;
        for (std::size_t i : found->second) {
            const std::string& next = far_end(edges[i], node);
            if (reached.insert(next).second) pending.push_back(next);
        }
    }
    return reached.count(to) > 0;
}

// Apply one reduction step, and tell whether one applied
bool reduce_once(std::vector<Edge>& edges, const std::string& output, const std::string& rail,
                 double vth_tolerance) {
    const auto at = edges_at(edges);
    auto internal = [&](const std::string& node) { return node != output && node != rail; };

    // Drop a dangling edge
    for (const auto& [node, indices] : at) {
        if (internal(node) && indices.size() == 1) {
            edges[indices.front()].alive = false;
            return true;
        }
    }

    // Merge parallel edges
    for (std::size_t i = 0; i < edges.size(); ++i) {
        if (!edges[i].alive) continue;
        for (std::size_t j = i + 1; j < edges.size(); ++j) {
            if (!edges[j].alive || !joins(edges[j], edges[i].a, edges[i].b)) continue;
            merge_parallel(edges[i], edges[j], vth_tolerance);
            edges[j].alive = false;
            return true;
        }
    }

    // Merge series edges
    for (const auto& [node, indices] : at) {
        if (internal(node) && indices.size() == 2) {
            merge_series(edges[indices[0]], edges[indices[1]], node);
            edges[indices[1]].alive = false;
            return true;
        }
    }
    return false;
}

Branch outside(const std::string& reason) {
    Branch branch;
    branch.reason = reason;
    return branch;
}

}  // namespace

double inversion_voltage(double vdd, double kn, double vthn, double kp, double vthp, double alpha) {
    require_finite(vdd, "VDD");
    require_positive(kn, "Kn");
    require_finite(vthn, "Vthn");
    require_positive(kp, "Kp");
    require_finite(vthp, "Vthp");
    require_positive(alpha, "alpha");

    const double pull_up = std::pow(kp, 1.0 / alpha);
    const double pull_down = std::pow(kn, 1.0 / alpha);
    const double vinv = (pull_up * (vdd + vthp) + pull_down * vthn) / (pull_up + pull_down);
    require_finite(vinv, "Vinv");
    return vinv;
}

Branch reduce_network(const std::vector<NetworkDevice>& devices, const std::string& input, const std::string& output,
                      const std::string& rail, double vth_tolerance) {
    require_finite(vth_tolerance, "|Vth| tolerance");
    if (vth_tolerance < 0) throw VinvError("|Vth| tolerance " + millivolts(vth_tolerance) + " is negative");
    if (input.empty() || output.empty() || rail.empty()) throw VinvError("input, output and rail must be named");
    const std::string output_node = text::lower(output);
    const std::string rail_node = text::lower(rail);
    if (output_node == rail_node) throw VinvError("output and rail are the same node " + output);

    // Build one edge per device
    std::vector<Edge> edges;
    for (const auto& device : devices) {
        const std::string where = "device " + device.instance;
        if (device.instance.empty()) throw VinvError("a device has no instance name");
        if (device.drain.empty() || device.gate.empty() || device.source.empty())
            throw VinvError(where + " lacks a drain, gate or source node");
        require_positive(device.strength.k, where + " K");
        require_positive(device.strength.vth, where + " |Vth|");
        require_positive(device.m, where + " m");
        if (device.m != std::floor(device.m) || device.m > 1e6)
            throw VinvError(where + " m = " + text::number(device.m, 12) + " is not a whole number up to 1e6");

        // A device with drain and source on one node never carries current
        if (text::lower(device.drain) == text::lower(device.source)) continue;

        Edge edge;
        edge.a = text::lower(device.drain);
        edge.b = text::lower(device.source);
        edge.instances = {device.instance};
        edge.unit = device.strength;
        edge.size = device.size;
        edge.parallel = static_cast<long>(device.m);
        edge.devices = edge.parallel;
        edge.k = device.strength.k * device.m;
        edge.vth = device.strength.vth;
        if (text::lower(device.gate) != text::lower(input))
            edge.reason = device.instance + " is gated by " + device.gate + ", not " + input;
        edges.push_back(edge);
    }

    if (!connected(edges, output_node, rail_node)) return outside("no path from " + output + " to " + rail);

    // Reduce until one edge is left
    while (reduce_once(edges, output_node, rail_node, vth_tolerance)) {
    }
    std::vector<const Edge*> left;
    for (const auto& edge : edges)
        if (edge.alive) left.push_back(&edge);
    if (left.size() != 1 || !joins(*left.front(), output_node, rail_node))
        return outside("not series-parallel between " + output + " and " + rail);

    const Edge& last = *left.front();
    if (!last.reason.empty()) return outside(last.reason);
    Branch branch;
    branch.k = last.k;
    branch.vth = last.vth;
    branch.in_relation = true;
    branch.form = form_of(last);
    return branch;
}

double transfer_crossing(const std::vector<double>& vin, const std::vector<double>& vout) {
    if (vin.size() != vout.size())
        throw VinvError("transfer curve has " + std::to_string(vin.size()) + " Vin and " +
                        std::to_string(vout.size()) + " Vout points");
    if (vin.size() < 2) throw VinvError("transfer curve has fewer than 2 points");
    for (std::size_t i = 0; i < vin.size(); ++i) {
        require_finite(vin[i], "Vin at point " + std::to_string(i));
        require_finite(vout[i], "Vout at point " + std::to_string(i));
        if (i > 0 && vin[i] <= vin[i - 1])
            throw VinvError("Vin does not rise at point " + std::to_string(i) + " (" + text::number(vin[i], 6) + " V)");
    }

    // Find the first step from positive to not positive
    for (std::size_t i = 0; i + 1 < vin.size(); ++i) {
        const double before = vout[i] - vin[i];
        const double after = vout[i + 1] - vin[i + 1];
        if (before > 0 && after <= 0) return vin[i] + (vin[i + 1] - vin[i]) * before / (before - after);
    }
    throw VinvError("transfer curve never crosses Vout = Vin from above between " + text::number(vin.front(), 6) +
                    " V and " + text::number(vin.back(), 6) + " V");
}

double overdrive_nmos(double vinv, double vthn) {
    require_finite(vinv, "Vinv");
    require_finite(vthn, "Vthn");
    return vinv - vthn;
}

double overdrive_pmos(double vdd, double vinv, double vthp_abs) {
    require_finite(vdd, "VDD");
    require_finite(vinv, "Vinv");
    require_finite(vthp_abs, "|Vthp|");
    if (vthp_abs < 0) throw VinvError("|Vthp| = " + text::number(vthp_abs, 6) + " V is negative");
    return vdd - vinv - vthp_abs;
}

bool signs_agree(double predicted_shift, double simulated_shift) {
    // Compare signs rather than the product, which underflows to zero for tiny shifts
    return (predicted_shift > 0 && simulated_shift > 0) || (predicted_shift < 0 && simulated_shift < 0);
}

bool within_bound(double error, double bound) {
    require_finite(bound, "bound");
    if (bound < 0) throw VinvError("bound " + text::number(bound, 6) + " is negative");
    return std::fabs(error) <= bound;
}

bool in_range(const std::vector<double>& overdrives, double min_overdrive) {
    require_finite(min_overdrive, "minimum overdrive");
    if (overdrives.empty()) throw VinvError("no overdrive to check");
    for (double overdrive : overdrives) require_finite(overdrive, "overdrive");
    return std::all_of(overdrives.begin(), overdrives.end(),
                       [&](double overdrive) { return overdrive >= min_overdrive; });
}

ClassBound class_bound(const std::vector<ShiftCase>& cases) {
    ClassBound result;
    for (std::size_t i = 0; i < cases.size(); ++i) {
        if (!cases[i].in_range) continue;
        require_finite(cases[i].shift_error, "shift error of " + cases[i].name);
        const double size = std::fabs(cases[i].shift_error);
        if (result.used == 0 || size > result.bound) {
            result.bound = size;
            result.largest = i;
        }
        ++result.used;
    }
    if (result.used == 0)
        throw VinvError("no class case inside the range among " + std::to_string(cases.size()) + " cases");
    return result;
}

}  // namespace probecap::ageing
