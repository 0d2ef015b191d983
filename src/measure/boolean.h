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

// Operators: ! and postfix ' (not), & * and space (and), | + (or), ^ (xor),
// parentheses, constants 0 and 1. Precedence: not, and, xor, or.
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
