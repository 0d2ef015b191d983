// Liberty reader
#include "kit/liberty_reader.h"

#include <zlib.h>

#include <fstream>
#include <iterator>
#include <sstream>
#include <utility>

#include "util/text.h"

namespace probecap::kit {

namespace {

// Stop at this depth, because deeper nesting means a runaway brace sequence.
constexpr int max_group_depth = 64;

enum class TokenKind { word, string, symbol, end };

struct Token {
    TokenKind kind = TokenKind::end;
    std::string_view text;
    int line = 0;
    bool continued = false;  // string spans a backslash-newline
};

bool is_symbol(char c)
{
    return c == '{' || c == '}' || c == '(' || c == ')' || c == ':' || c == ';' || c == ',';
}

bool is_word_char(char c)
{
    return c > ' ' && c < 0x7f && !is_symbol(c) && c != '"' && c != '\\';
}

std::string describe(const Token& token)
{
    switch (token.kind) {
    case TokenKind::end:
        return "end of file";
    case TokenKind::string:
        return "string \"" + std::string(token.text.substr(0, 40)) + "\"";
    default:
        return "'" + std::string(token.text.substr(0, 40)) + "'";
    }
}

// Drop backslash-newline pairs (and blanks between them) from a string token.
std::string join_continued(std::string_view text)
{
    std::string joined;
    joined.reserve(text.size());
    for (std::size_t i = 0; i < text.size(); ++i) {
        if (text[i] == '\\') {
            std::size_t next = i + 1;
            while (next < text.size() && (text[next] == ' ' || text[next] == '\t' || text[next] == '\r'))
                ++next;
            if (next < text.size() && text[next] == '\n') {
                i = next;
                continue;
            }
        }
        joined.push_back(text[i]);
    }
    return joined;
}

std::string token_value(const Token& token)
{
    return token.continued ? join_continued(token.text) : std::string(token.text);
}

class Lexer {
public:
    Lexer(const std::string& text, const std::string& source)
        : position_(text.data()), end_(text.data() + text.size()), source_(source)
    {
    }

    [[noreturn]] void fail(int line, const std::string& message) const
    {
        throw LibertyError(source_ + ":" + std::to_string(line) + ": " + message);
    }

    int line() const { return line_; }

    Token next()
    {
        skip_blank();
        Token token;
        token.line = line_;
        if (position_ == end_)
            return token;

        const char c = *position_;

        // read punctuation
        if (is_symbol(c)) {
            token.kind = TokenKind::symbol;
            token.text = std::string_view(position_, 1);
            ++position_;
            return token;
        }

        // read a quoted string
        if (c == '"') {
            const char* start = ++position_;
            while (position_ != end_ && *position_ != '"') {
                if (*position_ == '\\' && position_ + 1 != end_) {
                    token.continued = true;
                    ++position_;
                }
                if (*position_ == '\n')
                    ++line_;
                ++position_;
            }
            if (position_ == end_)
                fail(token.line, "string opened here is not closed before the end of file");
            token.kind = TokenKind::string;
            token.text = std::string_view(start, static_cast<std::size_t>(position_ - start));
            ++position_;
            return token;
        }

        // read a bare word
        if (is_word_char(c)) {
            const char* start = position_;
            while (position_ != end_ && is_word_char(*position_)) {
                if (*position_ == '/' && position_ + 1 != end_ &&
                    (position_[1] == '*' || position_[1] == '/'))
                    break;
                ++position_;
            }
            token.kind = TokenKind::word;
            token.text = std::string_view(start, static_cast<std::size_t>(position_ - start));
            return token;
        }

        if (c == '\\')
            fail(line_, "backslash that does not continue the line");
        std::ostringstream message;
        message << "unexpected character (code " << static_cast<int>(static_cast<unsigned char>(c)) << ")";
        fail(line_, message.str());
    }

private:
    void skip_blank()
    {
        while (position_ != end_) {
            const char c = *position_;
            if (c == '\n') {
                ++line_;
                ++position_;
            } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v') {
                ++position_;
            } else if (c == '\\') {
                // skip a line continuation outside strings
                const char* next = position_ + 1;
                while (next != end_ && (*next == ' ' || *next == '\t' || *next == '\r'))
                    ++next;
                if (next == end_ || *next != '\n')
                    return;
                position_ = next;
            } else if (c == '/' && position_ + 1 != end_ && position_[1] == '*') {
                const int opened = line_;
                position_ += 2;
                while (position_ != end_ && !(*position_ == '*' && position_ + 1 != end_ && position_[1] == '/')) {
                    if (*position_ == '\n')
                        ++line_;
                    ++position_;
                }
                if (position_ == end_)
                    fail(opened, "comment opened here is not closed before the end of file");
                position_ += 2;
            } else if (c == '/' && position_ + 1 != end_ && position_[1] == '/') {
                while (position_ != end_ && *position_ != '\n')
                    ++position_;
            } else {
                return;
            }
        }
    }

    const char* position_;
    const char* end_;
    const std::string& source_;
    int line_ = 1;
};

class Parser {
public:
    Parser(const std::string& text, const std::string& source, const std::set<std::string>& cell_filter)
        : lexer_(text, source), cell_filter_(cell_filter)
    {
        advance();
    }

    LibertyGroup parse_file()
    {
        if (current_.kind == TokenKind::end)
            lexer_.fail(current_.line, "no library group in the file");
        if (current_.kind != TokenKind::word)
            lexer_.fail(current_.line, "expected a library group, found " + describe(current_));

        LibertyGroup library;
        library.type = std::string(current_.text);
        library.line = current_.line;
        advance();
        if (!is_symbol_token("("))
            lexer_.fail(current_.line, "expected '(' after '" + library.type + "', found " + describe(current_));
        advance();
        parse_arguments(&library.names);
        if (!is_symbol_token("{"))
            lexer_.fail(current_.line, "expected '{' to open the " + library.type + " group, found " + describe(current_));
        advance();
        parse_body(&library, library.line, 1);

        if (current_.kind != TokenKind::end) {
            if (is_symbol_token("}"))
                lexer_.fail(current_.line, "unbalanced '}' after the " + library.type + " group closed");
            lexer_.fail(current_.line, "unexpected " + describe(current_) + " after the " + library.type + " group closed");
        }
        return library;
    }

private:
    void advance() { current_ = lexer_.next(); }

    bool is_symbol_token(std::string_view symbol) const
    {
        return current_.kind == TokenKind::symbol && current_.text == symbol;
    }

    // Read values up to and including ')'; values is null when skipping.
    void parse_arguments(std::vector<std::string>* values)
    {
        if (is_symbol_token(")")) {
            advance();
            return;
        }
        while (true) {
            if (current_.kind != TokenKind::word && current_.kind != TokenKind::string)
                lexer_.fail(current_.line, "expected a value in the argument list, found " + describe(current_));
            if (values)
                values->push_back(token_value(current_));
            advance();
            if (is_symbol_token(")")) {
                advance();
                return;
            }
            if (!is_symbol_token(","))
                lexer_.fail(current_.line, "expected ',' or ')' in the argument list, found " + describe(current_));
            advance();
        }
    }

    // Read statements up to and including the closing '}'; group is null when skipping.
    void parse_body(LibertyGroup* group, int opened_line, int depth)
    {
        if (depth > max_group_depth)
            lexer_.fail(opened_line, "groups nested deeper than " + std::to_string(max_group_depth) + " levels");

        while (true) {
            if (current_.kind == TokenKind::end)
                lexer_.fail(current_.line, "end of file inside the group opened at line " + std::to_string(opened_line));
            if (is_symbol_token("}")) {
                advance();
                return;
            }
            if (current_.kind != TokenKind::word)
                lexer_.fail(current_.line, "expected an attribute or group name, found " + describe(current_));

            const Token name = current_;
            advance();

            // store a simple attribute
            if (is_symbol_token(":")) {
                advance();
                if (current_.kind != TokenKind::word && current_.kind != TokenKind::string)
                    lexer_.fail(current_.line, "expected a value for '" + std::string(name.text) + "', found " + describe(current_));
                if (group) {
                    LibertyAttribute attribute;
                    attribute.name = std::string(name.text);
                    attribute.values.push_back(token_value(current_));
                    attribute.line = name.line;
                    group->attributes.push_back(std::move(attribute));
                }
                advance();
                if (!is_symbol_token(";"))
                    lexer_.fail(current_.line, "expected ';' after the value of '" + std::string(name.text) + "', found " + describe(current_));
                advance();
                continue;
            }

            if (!is_symbol_token("("))
                lexer_.fail(current_.line, "expected ':' or '(' after '" + std::string(name.text) + "', found " + describe(current_));
            advance();

            std::vector<std::string> values;
            parse_arguments(group ? &values : nullptr);

            // store a complex attribute
            if (is_symbol_token(";")) {
                if (group) {
                    LibertyAttribute attribute;
                    attribute.name = std::string(name.text);
                    attribute.values = std::move(values);
                    attribute.is_complex = true;
                    attribute.line = name.line;
                    group->attributes.push_back(std::move(attribute));
                }
                advance();
                continue;
            }

            if (!is_symbol_token("{"))
                lexer_.fail(current_.line, "expected ';' or '{' after '" + std::string(name.text) + "(...)', found " + describe(current_));
            advance();

            // read a nested group, skipping cells outside the filter
            bool keep = group != nullptr;
            if (keep && depth == 1 && !cell_filter_.empty() && name.text == "cell")
                keep = !values.empty() && cell_filter_.count(values.front()) > 0;
            if (keep) {
                LibertyGroup child;
                child.type = std::string(name.text);
                child.names = std::move(values);
                child.line = name.line;
                parse_body(&child, name.line, depth + 1);
                group->groups.push_back(std::move(child));
            } else {
                parse_body(nullptr, name.line, depth + 1);
            }
        }
    }

    Lexer lexer_;
    const std::set<std::string>& cell_filter_;
    Token current_;
};

}  // namespace

const LibertyAttribute* LibertyGroup::attribute(std::string_view attribute_name) const
{
    for (const auto& attribute : attributes)
        if (attribute.name == attribute_name)
            return &attribute;
    return nullptr;
}

std::optional<std::string> LibertyGroup::simple(std::string_view attribute_name) const
{
    for (const auto& attribute : attributes)
        if (!attribute.is_complex && attribute.name == attribute_name && !attribute.values.empty())
            return attribute.values.front();
    return std::nullopt;
}

std::optional<double> LibertyGroup::number(std::string_view attribute_name) const
{
    for (const auto& attribute : attributes) {
        if (attribute.is_complex || attribute.name != attribute_name || attribute.values.empty())
            continue;
        double value = 0;
        if (!text::parse_finite(attribute.values.front(), value))
            throw LibertyError("attribute '" + attribute.name + "' at line " + std::to_string(attribute.line) +
                               ": garbled number '" + attribute.values.front() + "'");
        return value;
    }
    return std::nullopt;
}

std::vector<const LibertyGroup*> LibertyGroup::children(std::string_view group_type) const
{
    std::vector<const LibertyGroup*> found;
    for (const auto& group : groups)
        if (group.type == group_type)
            found.push_back(&group);
    return found;
}

const LibertyGroup* LibertyGroup::child(std::string_view group_type, std::string_view group_name) const
{
    for (const auto& group : groups)
        if (group.type == group_type && group.name() == group_name)
            return &group;
    return nullptr;
}

LibertyGroup parse_liberty(const std::string& text, const std::string& source,
                           const std::set<std::string>& cell_filter)
{
    Parser parser(text, source, cell_filter);
    return parser.parse_file();
}

LibertyGroup read_liberty(const std::filesystem::path& path, const std::set<std::string>& cell_filter)
{
    std::string text;
    try {
        text = read_text_maybe_gz(path);
    } catch (const LibertyError&) {
        throw;
    } catch (const std::runtime_error& error) {
        throw LibertyError(error.what());
    }
    return parse_liberty(text, path.string(), cell_filter);
}

std::string read_text_maybe_gz(const std::filesystem::path& path)
{
    std::ifstream file(path, std::ios::binary);
    if (!file)
        throw std::runtime_error(path.string() + ": cannot open file");
    std::string raw((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
    if (file.bad())
        throw std::runtime_error(path.string() + ": read error");

    const bool gzip = raw.size() >= 2 && static_cast<unsigned char>(raw[0]) == 0x1f &&
                      static_cast<unsigned char>(raw[1]) == 0x8b;
    if (!gzip)
        return raw;

    // inflate every gzip member in turn
    z_stream stream{};
    if (inflateInit2(&stream, 15 + 16) != Z_OK)
        throw std::runtime_error(path.string() + ": cannot start zlib");
    stream.next_in = reinterpret_cast<Bytef*>(raw.data());
    stream.avail_in = static_cast<uInt>(raw.size());

    std::string text;
    std::string chunk(1 << 18, '\0');
    int status = Z_OK;
    while (true) {
        stream.next_out = reinterpret_cast<Bytef*>(chunk.data());
        stream.avail_out = static_cast<uInt>(chunk.size());
        status = inflate(&stream, Z_NO_FLUSH);
        text.append(chunk.data(), chunk.size() - stream.avail_out);

        if (status == Z_STREAM_END) {
            if (stream.avail_in == 0)
                break;
            inflateReset(&stream);
            continue;
        }
        if (status == Z_BUF_ERROR && stream.avail_in == 0)
            break;
        if (status != Z_OK) {
            const std::string reason = stream.msg ? stream.msg : "zlib error " + std::to_string(status);
            inflateEnd(&stream);
            throw std::runtime_error(path.string() + ": corrupt gzip data (" + reason + ")");
        }
    }
    inflateEnd(&stream);

    if (status != Z_STREAM_END)
        throw std::runtime_error(path.string() + ": gzip data ends early (truncated file)");
    return text;
}

}  // namespace probecap::kit
