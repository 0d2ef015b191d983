// Liberty Boolean functions
#include "measure/boolean.h"

#include <cctype>
#include <utility>
#include <vector>

namespace probecap::measure {

struct BooleanExpression::Node {
    enum class Kind { constant, variable, negation, conjunction, exclusive, disjunction };

    Kind kind = Kind::constant;
    bool value = false;
    std::string name;
    std::shared_ptr<const Node> left;
    std::shared_ptr<const Node> right;
};

namespace {

using Node = BooleanExpression::Node;
using NodePointer = std::shared_ptr<const Node>;

enum class TokenKind { name, constant, negation, postfix_negation, conjunction, exclusive,
                       disjunction, open, close, end };

struct Token {
    TokenKind kind = TokenKind::end;
    std::string text;
    std::size_t column = 0;
};

bool is_name_start(char c) {
    return std::isalpha(static_cast<unsigned char>(c)) || c == '_';
}

bool is_name_char(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
}

std::vector<Token> tokenize(const std::string& text) {
    std::vector<Token> tokens;
    std::size_t position = 0;
    while (position < text.size()) {
        char c = text[position];
        std::size_t column = position + 1;

        if (std::isspace(static_cast<unsigned char>(c))) {
            ++position;
            continue;
        }

        // Read names and constants as one run so that "10" or "1A" is rejected
        if (is_name_char(c)) {
            std::size_t end = position;
            while (end < text.size() && is_name_char(text[end]))
                ++end;
            std::string word = text.substr(position, end - position);
            if (is_name_start(c)) {
                tokens.push_back({TokenKind::name, word, column});
            } else if (word == "0" || word == "1") {
                tokens.push_back({TokenKind::constant, word, column});
            } else {
                throw BooleanError("bad token '" + word + "' at column " + std::to_string(column) +
                                   " in \"" + text + "\"");
            }
            position = end;
            continue;
        }

        TokenKind kind;
        switch (c) {
            case '!': kind = TokenKind::negation; break;
            case '\'': kind = TokenKind::postfix_negation; break;
            case '&':
            case '*': kind = TokenKind::conjunction; break;
            case '^': kind = TokenKind::exclusive; break;
            case '|':
            case '+': kind = TokenKind::disjunction; break;
            case '(': kind = TokenKind::open; break;
            case ')': kind = TokenKind::close; break;
            default:
                throw BooleanError(std::string("unknown character '") + c + "' at column " +
                                   std::to_string(column) + " in \"" + text + "\"");
        }
        tokens.push_back({kind, std::string(1, c), column});
        ++position;
    }
    tokens.push_back({TokenKind::end, "", text.size() + 1});
    return tokens;
}

NodePointer make_binary(Node::Kind kind, NodePointer left, NodePointer right) {
    auto node = std::make_shared<Node>();
    node->kind = kind;
    node->left = std::move(left);
    node->right = std::move(right);
    return node;
}

NodePointer make_negation(NodePointer operand) {
    auto node = std::make_shared<Node>();
    node->kind = Node::Kind::negation;
    node->left = std::move(operand);
    return node;
}

class Parser {
public:
    Parser(const std::string& text, std::vector<Token> tokens)
        : text_(text), tokens_(std::move(tokens)) {}

    NodePointer parse() {
        NodePointer root = parse_disjunction();
        if (peek().kind != TokenKind::end)
            fail("unexpected '" + peek().text + "'");
        return root;
    }

private:
    const Token& peek() const { return tokens_[index_]; }
    const Token& take() { return tokens_[index_++]; }

    [[noreturn]] void fail(const std::string& what) const {
        const Token& token = peek();
        std::string where = token.kind == TokenKind::end
                                ? "at end"
                                : "at column " + std::to_string(token.column);
        throw BooleanError(what + " " + where + " in \"" + text_ + "\"");
    }

    bool starts_operand() const {
        switch (peek().kind) {
            case TokenKind::name:
            case TokenKind::constant:
            case TokenKind::negation:
            case TokenKind::open: return true;
            default: return false;
        }
    }

    NodePointer parse_disjunction() {
        NodePointer left = parse_conjunction();
        while (peek().kind == TokenKind::disjunction) {
            take();
            left = make_binary(Node::Kind::disjunction, left, parse_conjunction());
        }
        return left;
    }

    NodePointer parse_conjunction() {
        NodePointer left = parse_exclusive();
        while (peek().kind == TokenKind::conjunction) {
            take();
            left = make_binary(Node::Kind::conjunction, left, parse_exclusive());
        }
        return left;
    }

    NodePointer parse_exclusive() {
        NodePointer left = parse_juxtaposition();
        while (peek().kind == TokenKind::exclusive) {
            take();
            left = make_binary(Node::Kind::exclusive, left, parse_juxtaposition());
        }
        return left;
    }

    // Bind two operands in a row tighter than any written operator, as OpenSTA does, so
    // "A B^C" is (A B)^C and "A^B C" is A^(B C)
    NodePointer parse_juxtaposition() {
        NodePointer left = parse_unary();
        while (starts_operand())
            left = make_binary(Node::Kind::conjunction, left, parse_unary());
        return left;
    }

    NodePointer parse_unary() {
        if (peek().kind == TokenKind::negation) {
            take();
            return make_negation(parse_unary());
        }
        NodePointer operand = parse_primary();
        while (peek().kind == TokenKind::postfix_negation) {
            take();
            operand = make_negation(operand);
        }
        return operand;
    }

    NodePointer parse_primary() {
        const Token& token = peek();
        if (token.kind == TokenKind::name || token.kind == TokenKind::constant) {
            take();
            auto node = std::make_shared<Node>();
            if (token.kind == TokenKind::name) {
                node->kind = Node::Kind::variable;
                node->name = token.text;
            } else {
                node->kind = Node::Kind::constant;
                node->value = token.text == "1";
            }
            return node;
        }
        if (token.kind == TokenKind::open) {
            take();
            NodePointer inner = parse_disjunction();
            if (peek().kind != TokenKind::close)
                fail("missing ')'");
            take();
            return inner;
        }
        if (token.kind == TokenKind::end)
            fail("missing operand");
        fail("unexpected '" + token.text + "'");
    }

    const std::string& text_;
    std::vector<Token> tokens_;
    std::size_t index_ = 0;
};

// Evaluate both operands of AND and OR before combining them. Short-circuiting would let
// an unbound name pass whenever the other operand already decides the result.
bool evaluate_node(const Node& node, const std::map<std::string, bool>& values,
                   const std::string& text) {
    switch (node.kind) {
        case Node::Kind::constant: return node.value;
        case Node::Kind::variable: {
            auto found = values.find(node.name);
            if (found == values.end())
                throw BooleanError("no value for '" + node.name + "' in \"" + text + "\"");
            return found->second;
        }
        case Node::Kind::negation: return !evaluate_node(*node.left, values, text);
        case Node::Kind::conjunction: {
            bool left = evaluate_node(*node.left, values, text);
            bool right = evaluate_node(*node.right, values, text);
            return left && right;
        }
        case Node::Kind::exclusive:
            return evaluate_node(*node.left, values, text) != evaluate_node(*node.right, values, text);
        case Node::Kind::disjunction: {
            bool left = evaluate_node(*node.left, values, text);
            bool right = evaluate_node(*node.right, values, text);
            return left || right;
        }
    }
    throw BooleanError("corrupt expression tree for \"" + text + "\"");
}

void collect_variables(const Node& node, std::set<std::string>& names) {
    if (node.kind == Node::Kind::variable)
        names.insert(node.name);
    if (node.left)
        collect_variables(*node.left, names);
    if (node.right)
        collect_variables(*node.right, names);
}

}  // namespace

BooleanExpression BooleanExpression::parse(const std::string& text) {
    std::vector<Token> tokens = tokenize(text);
    if (tokens.size() == 1)
        throw BooleanError("empty Boolean expression \"" + text + "\"");

    BooleanExpression expression;
    expression.text_ = text;
    expression.root_ = Parser(text, std::move(tokens)).parse();
    return expression;
}

bool BooleanExpression::evaluate(const std::map<std::string, bool>& values) const {
    if (!root_)
        throw BooleanError("evaluating an expression that was never parsed");
    return evaluate_node(*root_, values, text_);
}

std::set<std::string> BooleanExpression::variables() const {
    std::set<std::string> names;
    if (root_)
        collect_variables(*root_, names);
    return names;
}

}  // namespace probecap::measure
