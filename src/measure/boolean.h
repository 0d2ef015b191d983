// Boolean evaluator for Liberty function strings
#pragma once

#include <map>
#include <memory>
#include <set>
#include <stdexcept>
#include <string>

namespace probecap::measure {

struct BooleanError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Operators: ! and postfix ' (not), & * (and), ^ (xor), | + (or), a space between
// two operands (and), parentheses, constants 0 and 1. Binding follows OpenSTA's
// Liberty reader, tightest first: not, space, ^, & *, | +. So A^B&C is (A^B)&C.
// A doubled negation (A'', !!A) is accepted here although OpenSTA rejects it.
class BooleanExpression {
public:
    static BooleanExpression parse(const std::string& text);  // throws BooleanError

    bool evaluate(const std::map<std::string, bool>& values) const;  // throws on an unbound name
    std::set<std::string> variables() const;
    const std::string& text() const { return text_; }

    struct Node;

private:
    std::string text_;
    std::shared_ptr<const Node> root_;
};

}  // namespace probecap::measure
