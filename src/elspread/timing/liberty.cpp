#include "elspread/timing/liberty.hpp"

#include "elspread/reduction/cards.hpp"
#include "elspread/reduction/line.hpp"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace elspread {

namespace {

enum class TokenKind { word, text, symbol, end };

struct Token {
    TokenKind kind = TokenKind::end;
    std::string text;
    int line_number = 0;
};

bool is_symbol(char ch)
{
    return ch == '(' || ch == ')' || ch == '{' || ch == '}' || ch == ':' || ch == ';' || ch == ',';
}

class Lexer {
public:
    Lexer(const std::string& text, const std::string& file) : text_(text), file_(file) {}

    Token next()
    {
        skip_blanks();
        Token token;
        token.line_number = line_number_;
        if (at_ >= text_.size()) return token;
        char ch = text_[at_];
        if (is_symbol(ch)) {
            token.kind = TokenKind::symbol;
            token.text = std::string(1, ch);
            ++at_;
        } else if (ch == '"') {
            token.kind = TokenKind::text;
            token.text = quoted();
        } else if (ch == '\\') {
            input_failure(file_, line_number_, "unparsed Liberty line: a backslash that ends no line");
        } else {
            token.kind = TokenKind::word;
            size_t start = at_;
            while (at_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[at_])) && !is_symbol(text_[at_]) &&
                   text_[at_] != '"' && text_[at_] != '\\' && !opens_comment())
                ++at_;
            token.text = text_.substr(start, at_ - start);
        }
        return token;
    }

private:
    bool opens_comment() const { return text_.compare(at_, 2, "/*") == 0; }

    // a backslash followed by blanks up to the end of its line joins the next line to this one
    bool skip_continuation()
    {
        if (text_[at_] != '\\') return false;
        size_t after = at_ + 1;
        while (after < text_.size() && (text_[after] == ' ' || text_[after] == '\t' || text_[after] == '\r')) ++after;
        if (after < text_.size() && text_[after] != '\n') return false;
        at_ = after;
        return true;
    }

    void skip_blanks()
    {
        while (at_ < text_.size()) {
            char ch = text_[at_];
            if (ch == '\n') {
                ++line_number_;
                ++at_;
            } else if (std::isspace(static_cast<unsigned char>(ch))) {
                ++at_;
            } else if (opens_comment()) {
                int opened = line_number_;
                size_t close = text_.find("*/", at_ + 2);
                if (close == std::string::npos)
                    input_failure(file_, opened, "unparsed Liberty line: a comment is not closed");
                for (size_t k = at_; k < close; ++k) line_number_ += text_[k] == '\n';
                at_ = close + 2;
            } else if (!skip_continuation()) {
                return;
            }
        }
    }

    std::string quoted()
    {
        int opened = line_number_;
        std::string value;
        ++at_;
        while (true) {
            if (at_ >= text_.size() || text_[at_] == '\n')
                input_failure(file_, opened, "unparsed Liberty line: a quoted string is not closed");
            if (text_[at_] == '"') break;
            if (skip_continuation()) {
                ++line_number_;
                ++at_;
                continue;
            }
            value += text_[at_++];
        }
        ++at_;
        return value;
    }

    const std::string& text_;
    const std::string& file_;
    size_t at_ = 0;
    int line_number_ = 1;
};

class Parser {
public:
    Parser(const std::string& text, const std::string& file) : lexer_(text, file), file_(file) { advance(); }

    LibertyGroup library()
    {
        if (token_.kind != TokenKind::word || token_.text != "library")
            unparsed(token_, "the file does not open with a library group");
        LibertyGroup group;
        group.kind = token_.text;
        group.line_number = token_.line_number;
        advance();
        expect("(", "after 'library'");
        group.arguments = arguments();
        expect("{", "after the library's name");
        body(group);
        if (token_.kind != TokenKind::end) unparsed(token_, "text after the library group's closing brace");
        return group;
    }

private:
    void advance() { token_ = lexer_.next(); }

    [[noreturn]] void unparsed(const Token& token, const std::string& detail)
    {
        input_failure(file_, token.line_number, "unparsed Liberty line: " + detail);
    }

    bool at_symbol(const char* symbol) const { return token_.kind == TokenKind::symbol && token_.text == symbol; }

    void expect(const char* symbol, const std::string& where)
    {
        if (!at_symbol(symbol)) unparsed(token_, std::string("expected '") + symbol + "' " + where);
        advance();
    }

    bool at_value() const { return token_.kind == TokenKind::word || token_.kind == TokenKind::text; }

    std::vector<std::string> arguments()
    {
        std::vector<std::string> values;
        if (at_symbol(")")) {
            advance();
            return values;
        }
        while (true) {
            if (!at_value()) unparsed(token_, "expected a value in the parentheses");
            values.push_back(token_.text);
            advance();
            if (at_symbol(")")) break;
            expect(",", "between two values in the parentheses");
        }
        advance();
        return values;
    }

    void body(LibertyGroup& group)
    {
        while (!at_symbol("}")) {
            if (token_.kind == TokenKind::end)
                input_failure(file_, group.line_number, "unparsed Liberty line: group '" + group.kind + "' is not closed");
            if (token_.kind != TokenKind::word)
                unparsed(token_, "expected an attribute or a group, found '" + token_.text + "'");
            Token name = token_;
            advance();
            if (at_symbol(":")) {
                advance();
                LibertyAttribute attribute{name.text, {}, false, name.line_number};
                std::string value;
                while (at_value()) {
                    if (!value.empty()) value += " ";
                    value += token_.text;
                    advance();
                }
                if (value.empty()) unparsed(token_, "attribute '" + name.text + "' has no value");
                expect(";", "after the value of '" + name.text + "'");
                attribute.values.push_back(value);
                group.attributes.push_back(attribute);
            } else if (at_symbol("(")) {
                advance();
                std::vector<std::string> values = arguments();
                if (at_symbol(";")) {
                    advance();
                    group.attributes.push_back(LibertyAttribute{name.text, values, true, name.line_number});
                } else if (at_symbol("{")) {
                    advance();
                    LibertyGroup child;
                    child.kind = name.text;
                    child.arguments = values;
                    child.line_number = name.line_number;
                    body(child);
                    group.groups.push_back(std::move(child));
                } else {
                    unparsed(token_, "expected ';' or '{' after '" + name.text + " (...)'");
                }
            } else {
                unparsed(name, "expected ':' or '(' after '" + name.text + "'");
            }
        }
        advance();
    }

    Lexer lexer_;
    const std::string& file_;
    Token token_;
};

std::string describe(const LibertyGroup& group)
{
    std::string text = group.kind + " (";
    for (size_t k = 0; k < group.arguments.size(); ++k) text += (k ? ", " : "") + group.arguments[k];
    return text + ")";
}

}

void input_failure(const std::string& file, int line_number, const std::string& message)
{
    throw InputError(file + ":" + std::to_string(line_number) + ": " + message);
}

std::string precise_number(double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

std::string LibertyGroup::name() const
{
    return arguments.empty() ? std::string() : arguments.front();
}

const LibertyAttribute* LibertyGroup::attribute(const std::string& name) const
{
    for (const auto& attribute : attributes)
        if (attribute.name == name) return &attribute;
    return nullptr;
}

std::vector<const LibertyGroup*> LibertyGroup::children(const std::string& kind) const
{
    std::vector<const LibertyGroup*> found;
    for (const auto& group : groups)
        if (group.kind == kind) found.push_back(&group);
    return found;
}

Liberty parse_liberty_text(const std::string& text, const std::string& file)
{
    Parser parser(text, file);
    return Liberty{file, parser.library()};
}

Liberty read_liberty_file(const std::string& path)
{
    return parse_liberty_text(read_file_text(path, "file"), path);
}

bool parse_liberty_number(const std::string& text, double& value)
{
    if (text.empty()) return false;
    for (char ch : text)
        if (!(std::isdigit(static_cast<unsigned char>(ch)) || ch == '.' || ch == '-' || ch == '+' || ch == 'e' || ch == 'E'))
            return false;
    char* end = nullptr;
    double parsed = std::strtod(text.c_str(), &end);
    if (end != text.c_str() + text.size() || !std::isfinite(parsed)) return false;
    value = parsed;
    return true;
}

const std::string& simple_value(const std::string& file, const LibertyGroup& group, const std::string& name)
{
    const LibertyAttribute* attribute = group.attribute(name);
    if (!attribute) input_failure(file, group.line_number, describe(group) + " has no " + name);
    if (attribute->complex || attribute->values.size() != 1)
        input_failure(file, attribute->line_number, name + " is not a simple attribute");
    return attribute->values.front();
}

double number_value(const std::string& file, const LibertyGroup& group, const std::string& name)
{
    const std::string& text = simple_value(file, group, name);
    double value = 0.0;
    if (!parse_liberty_number(text, value))
        input_failure(file, group.attribute(name)->line_number, name + " is not a number: '" + text + "'");
    return value;
}

const LibertyGroup& find_cell(const Liberty& liberty, const std::string& name)
{
    for (const LibertyGroup* cell : liberty.library.children("cell"))
        if (cell->name() == name) return *cell;
    input_failure(liberty.file, liberty.library.line_number,
                  "library '" + liberty.library.name() + "' has no cell '" + name + "'");
}

const LibertyGroup& find_pin(const Liberty& liberty, const LibertyGroup& cell, const std::string& name)
{
    std::vector<const LibertyGroup*> holders = {&cell};
    for (const char* kind : {"bus", "bundle"})
        for (const LibertyGroup* holder : cell.children(kind)) holders.push_back(holder);
    for (const LibertyGroup* holder : holders)
        for (const LibertyGroup* pin : holder->children("pin"))
            for (const std::string& argument : pin->arguments)
                if (argument == name) return *pin;
    input_failure(liberty.file, cell.line_number, "cell '" + cell.name() + "' has no pin '" + name + "'");
}

}
