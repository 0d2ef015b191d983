// Side-input vectors
#include "measure/vectors.h"

#include <set>
#include <utility>

#include "measure/boolean.h"
#include "measure/charge.h"

namespace probecap::measure {

namespace {

// Keep the enumeration small. The largest sky130 combinational cells have six inputs.
constexpr std::size_t maximum_inputs = 12;

struct OutputFunction {
    std::string pin;
    BooleanExpression expression;
};

std::vector<OutputFunction> output_functions(const kit::KitCell& cell,
                                             const std::vector<std::string>& inputs) {
    std::vector<std::string> outputs = cell.output_pins();
    if (outputs.empty())
        throw MeasureError("cell " + cell.name + " has no output pin");

    std::set<std::string> input_set(inputs.begin(), inputs.end());
    std::vector<OutputFunction> functions;
    for (const std::string& output : outputs) {
        const kit::KitPin& pin = cell.pin(output);
        if (pin.function.empty())
            throw MeasureError("cell " + cell.name + ": output " + output + " has no function");

        BooleanExpression expression;
        try {
            expression = BooleanExpression::parse(pin.function);
        } catch (const BooleanError& error) {
            throw MeasureError("cell " + cell.name + ": output " + output + ": " + error.what());
        }

        // Reject state variables and supply pins here, where the cell can still be named
        for (const std::string& name : expression.variables()) {
            if (!input_set.count(name))
                throw MeasureError("cell " + cell.name + ": function of " + output + " uses " + name +
                                   ", which is not an input pin");
        }
        functions.push_back({output, std::move(expression)});
    }
    return functions;
}

std::string make_label(const std::string& pin, const std::vector<std::string>& side_pins,
                       const std::map<std::string, bool>& side, CaseMode mode) {
    std::string label = pin;
    for (const std::string& name : side_pins)
        label += " " + name + "=" + (side.at(name) ? "1" : "0");
    label += mode == CaseMode::switching ? " switching" : " held";
    return label;
}

}  // namespace

std::vector<BenchCase> combinational_cases(const kit::KitCell& cell) {
    std::vector<std::string> inputs = cell.input_pins();
    if (inputs.empty())
        throw MeasureError("cell " + cell.name + " has no input pin");
    if (inputs.size() > maximum_inputs)
        throw MeasureError("cell " + cell.name + " has " + std::to_string(inputs.size()) +
                           " inputs, more than the " + std::to_string(maximum_inputs) + " supported");

    std::vector<OutputFunction> functions = output_functions(cell, inputs);

    std::vector<BenchCase> cases;
    for (const std::string& pin : inputs) {
        std::vector<std::string> side_pins;
        for (const std::string& name : inputs)
            if (name != pin)
                side_pins.push_back(name);

        std::size_t vector_count = std::size_t{1} << side_pins.size();
        for (std::size_t code = 0; code < vector_count; ++code) {
            // Assign side pins with the first one as the most significant bit
            std::map<std::string, bool> side;
            for (std::size_t k = 0; k < side_pins.size(); ++k)
                side[side_pins[k]] = (code >> (side_pins.size() - 1 - k)) & 1U;

            // Compare every output with the pin low and high
            std::map<std::string, bool> values = side;
            bool switching = false;
            for (const OutputFunction& function : functions) {
                values[pin] = false;
                bool low = function.expression.evaluate(values);
                values[pin] = true;
                bool high = function.expression.evaluate(values);
                if (low != high) {
                    switching = true;
                    break;
                }
            }

            BenchCase bench_case;
            bench_case.pin = pin;
            bench_case.mode = switching ? CaseMode::switching : CaseMode::held;
            bench_case.written = switching;
            bench_case.label = make_label(pin, side_pins, side, bench_case.mode);
            bench_case.side = std::move(side);
            cases.push_back(std::move(bench_case));
        }
    }
    return cases;
}

}  // namespace probecap::measure
