// Liberty reader of the direct check
#include "check/liberty.h"

#include <cctype>
#include <cstring>
#include <fstream>
#include <sstream>

#include <zlib.h>

#include "check/common.h"

namespace probecap::check::liberty {

namespace {

enum class Kind { word, string, punctuation, end };

struct Token {
    Kind kind = Kind::end;
    std::string text;
    int line = 0;
};

bool is_punctuation(char c) {
    return std::strchr("(){}:;,", c) != nullptr;
}

class Lexer {
public:
    Lexer(const std::string& text, const std::string& source) : text_(text), source_(source) {}

    const Token& peek() {
        if (!peeked_) {
            ahead_ = scan();
            peeked_ = true;
        }
        return ahead_;
    }

    Token next() {
        peek();
        peeked_ = false;
        return ahead_;
    }

    [[noreturn]] void fail(int line, const std::string& message) const {
        throw CheckError(source_ + " line " + std::to_string(line) + ": " + message);
    }

private:
    // Skip blanks, comments and backslash line continuations
    void skip() {
        while (position_ < text_.size()) {
            const char c = text_[position_];
            if (c == '\n') {
                ++line_;
                ++position_;
            } else if (std::isspace(static_cast<unsigned char>(c))) {
                ++position_;
            } else if (c == '\\' && continuation(position_)) {
                position_ = text_.find('\n', position_);
            } else if (text_.compare(position_, 2, "/*") == 0) {
                const std::size_t close = text_.find("*/", position_ + 2);
                if (close == std::string::npos) fail(line_, "comment is not closed");
                for (std::size_t index = position_; index < close; ++index) line_ += text_[index] == '\n' ? 1 : 0;
                position_ = close + 2;
            } else {
                return;
            }
        }
    }

    // A backslash followed only by blanks up to the end of its line
    bool continuation(std::size_t at) const {
        for (std::size_t index = at + 1; index < text_.size(); ++index) {
            if (text_[index] == '\n') return true;
            if (text_[index] != ' ' && text_[index] != '\t' && text_[index] != '\r') return false;
        }
        return false;
    }

    Token scan() {
        skip();
        Token token;
        token.line = line_;
        if (position_ >= text_.size()) return token;

        const char c = text_[position_];
        if (is_punctuation(c)) {
            token.kind = Kind::punctuation;
            token.text = std::string(1, c);
            ++position_;
            return token;
        }

        // Quoted string, where a backslash continuation joins the lines
        if (c == '"') {
            token.kind = Kind::string;
            ++position_;
            while (true) {
                if (position_ >= text_.size()) fail(token.line, "string is not closed");
                const char inside = text_[position_];
                if (inside == '"') break;
                if (inside == '\\' && continuation(position_)) {
                    position_ = text_.find('\n', position_) + 1;
                    ++line_;
                    continue;
                }
                if (inside == '\n') ++line_;
                token.text += inside;
                ++position_;
            }
            ++position_;
            return token;
        }

        token.kind = Kind::word;
        while (position_ < text_.size()) {
            const char inside = text_[position_];
            if (std::isspace(static_cast<unsigned char>(inside)) || is_punctuation(inside) || inside == '"' ||
                text_.compare(position_, 2, "/*") == 0)
                break;
            token.text += inside;
            ++position_;
        }
        return token;
    }

    const std::string& text_;
    const std::string& source_;
    std::size_t position_ = 0;
    int line_ = 1;
    Token ahead_;
    bool peeked_ = false;
};

bool is_value(const Token& token) {
    return token.kind == Kind::word || token.kind == Kind::string;
}

bool is(const Token& token, const char* punctuation) {
    return token.kind == Kind::punctuation && token.text == punctuation;
}

std::string shown(const Token& token) {
    return token.kind == Kind::end ? "the end of the file" : "'" + token.text + "'";
}

class Parser {
public:
    Parser(Lexer& lexer, const std::set<std::string>& cells) : lexer_(lexer), cells_(cells) {}

    // Statements up to the closing brace of a group; target is null for a dropped group
    void body(Group* target, const std::string& type, int opened) {
        while (true) {
            const Token& ahead = lexer_.peek();
            if (is(ahead, "}")) {
                lexer_.next();
                return;
            }
            if (ahead.kind == Kind::end) lexer_.fail(opened, type + " group is not closed");
            statement(target, type);
        }
    }

    // Simple attribute, complex attribute or group
    void statement(Group* target, const std::string& parent_type) {
        const Token name = lexer_.next();
        if (name.kind != Kind::word) lexer_.fail(name.line, "expected a name, found " + shown(name));

        const Token mark = lexer_.next();
        if (is(mark, ":")) {
            const Token value = lexer_.next();
            if (!is_value(value)) lexer_.fail(value.line, name.text + " has no value");
            end_of_statement(name, value.line);
            if (target) target->attributes.push_back({name.text, {value.text}, false, name.line});
            return;
        }
        if (!is(mark, "(")) lexer_.fail(mark.line, "expected ':' or '(' after " + name.text + ", found " + shown(mark));

        // Arguments separated by commas
        std::vector<std::string> values;
        Token token = lexer_.next();
        if (!is(token, ")")) {
            while (true) {
                if (!is_value(token)) lexer_.fail(token.line, name.text + " has a garbled argument " + shown(token));
                values.push_back(token.text);
                token = lexer_.next();
                if (is(token, ")")) break;
                if (!is(token, ",")) lexer_.fail(token.line, name.text + " expects ',' or ')', found " + shown(token));
                token = lexer_.next();
            }
        }

        // Group
        if (is(lexer_.peek(), "{")) {
            lexer_.next();
            const bool dropped = parent_type == "library" && name.text == "cell" && !cells_.empty() &&
                                 (values.empty() || !cells_.count(values.front()));
            if (!target || dropped) {
                body(nullptr, name.text, name.line);
                return;
            }
            target->groups.push_back({name.text, values, {}, {}, name.line});
            body(&target->groups.back(), name.text, name.line);
            return;
        }

        end_of_statement(name, token.line);
        if (target) target->attributes.push_back({name.text, values, true, name.line});
    }

private:
    // A semicolon, or a line break or closing brace where it was left out
    void end_of_statement(const Token& name, int last_line) {
        const Token& ahead = lexer_.peek();
        if (is(ahead, ";")) {
            lexer_.next();
            return;
        }
        if (is(ahead, "}") || ahead.line > last_line) return;
        lexer_.fail(ahead.line, name.text + " is followed by " + shown(ahead) + " on the same line");
    }

    Lexer& lexer_;
    const std::set<std::string>& cells_;
};

std::string inflate_gzip(const std::string& bytes, const std::string& source) {
    z_stream stream{};
    if (inflateInit2(&stream, 16 + MAX_WBITS) != Z_OK) throw CheckError(source + ": zlib does not start");
    stream.next_in = reinterpret_cast<Bytef*>(const_cast<char*>(bytes.data()));
    stream.avail_in = static_cast<uInt>(bytes.size());

    std::string text;
    char buffer[1 << 16];
    int status = Z_OK;
    while (status == Z_OK) {
        stream.next_out = reinterpret_cast<Bytef*>(buffer);
        stream.avail_out = sizeof buffer;
        status = inflate(&stream, Z_NO_FLUSH);
        text.append(buffer, sizeof buffer - stream.avail_out);
        if (status == Z_BUF_ERROR && stream.avail_in == 0) break;
    }
    inflateEnd(&stream);
    if (status != Z_STREAM_END)
        throw CheckError(source + ": gzip data is truncated or corrupt (zlib status " + std::to_string(status) + ")");
    return text;
}

}  // namespace

std::string Group::where() const {
    return type + (names.empty() ? "" : " " + name()) + " (line " + std::to_string(line) + ")";
}

const Attribute* Group::attribute(const std::string& attribute_name) const {
    for (const auto& item : attributes)
        if (item.name == attribute_name) return &item;
    return nullptr;
}

std::vector<const Attribute*> Group::all(const std::string& attribute_name) const {
    std::vector<const Attribute*> found;
    for (const auto& item : attributes)
        if (item.name == attribute_name) found.push_back(&item);
    return found;
}

const Group* Group::child(const std::string& group_type, const std::string& group_name) const {
    for (const auto& group : groups)
        if (group.type == group_type && group.name() == group_name) return &group;
    return nullptr;
}

std::vector<const Group*> Group::children(const std::string& group_type) const {
    std::vector<const Group*> found;
    for (const auto& group : groups)
        if (group.type == group_type) found.push_back(&group);
    return found;
}

std::optional<std::string> Group::simple(const std::string& attribute_name) const {
    const Attribute* found = attribute(attribute_name);
    if (!found) return std::nullopt;
    if (found->complex || found->values.size() != 1)
        throw CheckError(where() + ": " + attribute_name + " at line " + std::to_string(found->line) +
                         " is not a simple attribute");
    return found->values.front();
}

std::optional<double> Group::number(const std::string& attribute_name) const {
    const auto text = simple(attribute_name);
    if (!text) return std::nullopt;
    const auto value = parse_number(*text);
    if (!value)
        throw CheckError(where() + ": " + attribute_name + " has a garbled number '" + *text + "'");
    return value;
}

Group parse(const std::string& text, const std::string& source, const std::set<std::string>& cells) {
    Lexer lexer(text, source);
    Parser parser(lexer, cells);

    // Exactly one library group and nothing after it
    Group root;
    parser.statement(&root, "");
    if (root.groups.size() != 1 || !root.attributes.empty() || root.groups.front().type != "library")
        throw CheckError(source + " does not begin with a library group");
    const Token& rest = lexer.peek();
    if (rest.kind != Kind::end) lexer.fail(rest.line, "text after the library group: " + shown(rest));
    return std::move(root.groups.front());
}

std::string read_text(const std::filesystem::path& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw CheckError("cannot read " + path.string());
    std::ostringstream bytes;
    bytes << in.rdbuf();
    if (in.bad()) throw CheckError("cannot read " + path.string());

    const std::string data = bytes.str();
    if (data.size() >= 2 && static_cast<unsigned char>(data[0]) == 0x1f && static_cast<unsigned char>(data[1]) == 0x8b)
        return inflate_gzip(data, path.string());
    return data;
}

Group read(const std::filesystem::path& path, const std::set<std::string>& cells) {
    return parse(read_text(path), path.string(), cells);
}

}  // namespace probecap::check::liberty
