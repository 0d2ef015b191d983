// Written cases and the Miller part
#pragma once

#include <cstddef>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "measure/vectors.h"

namespace probecap::measure {

struct EdgeValues {
    double rise = 0;
    double fall = 0;
};

// Case indices that give a pin's written rise and fall
struct WrittenPick {
    std::size_t rise = 0;
    std::size_t fall = 0;
};

// Each edge of each pin picks, on its own, the written case with the largest value, the
// first in case order on a tie. Throws on a length mismatch, a non-finite value, or a
// measured pin of the list without a written case.
std::map<std::string, WrittenPick> written_picks(const std::vector<BenchCase>& cases,
                                                 const std::vector<EdgeValues>& values,
                                                 const std::vector<std::string>& measured_pins);

// Side inputs of a case in the given pin order, as "A=1 C=0"
std::string side_vector(const BenchCase& bench_case, const std::vector<std::string>& pin_order);

// Side inputs in which two cases of one pin differ; throws when they tie other pins.
std::size_t side_distance(const BenchCase& first, const BenchCase& second);

struct EdgeMiller {
    std::string written;        // side vector of the written case
    std::size_t distance = 0;   // to the nearest holding vectors
    double least = 0;           // written minus held, over the nearest holding vectors
    std::string least_held;
    double greatest = 0;
    std::string greatest_held;
};

struct PinMiller {
    EdgeMiller rise;
    EdgeMiller fall;
};

// Miller part of every picked pin, edge by edge, against the holding vectors nearest to
// its written case; nothing for a pin without a holding vector. Ties go to the first
// held case in case order.
std::map<std::string, std::optional<PinMiller>> miller_parts(const std::vector<BenchCase>& cases,
                                                             const std::vector<EdgeValues>& values,
                                                             const std::map<std::string, WrittenPick>& picks,
                                                             const std::vector<std::string>& pin_order);

}  // namespace probecap::measure
