#pragma once

#include <string>
#include <vector>

namespace elspread {

// A simple attribute `name : value ;` holds one value; a complex attribute `name (a, b) ;` holds its
// arguments. Quotes are taken off.
struct LibertyAttribute {
    std::string name;
    std::vector<std::string> values;
    bool complex = false;
    int line_number = 0;
};

struct LibertyGroup {
    std::string kind;
    std::vector<std::string> arguments;
    std::vector<LibertyAttribute> attributes;
    std::vector<LibertyGroup> groups;
    int line_number = 0;

    std::string name() const;
    const LibertyAttribute* attribute(const std::string& name) const;
    std::vector<const LibertyGroup*> children(const std::string& kind) const;
};

struct Liberty {
    std::string file;
    LibertyGroup library;
};

// Reads comments, backslash line continuations, quoted strings, groups and simple and complex
// attributes. Anything else fails with FILE:LINE.
Liberty parse_liberty_text(const std::string& text, const std::string& file);
Liberty read_liberty_file(const std::string& path);

// Throws InputError with the message after FILE:LINE.
[[noreturn]] void input_failure(const std::string& file, int line_number, const std::string& message);

// A number to 9 significant digits, for messages that name a point.
std::string precise_number(double value);

// A plain decimal, as Liberty writes numbers; false on anything else.
bool parse_liberty_number(const std::string& text, double& value);

// The value of a simple attribute, and that value read as a number. A group without the attribute
// fails at the group's line, a complex attribute or a word that is not a number at the attribute's.
const std::string& simple_value(const std::string& file, const LibertyGroup& group, const std::string& name);
double number_value(const std::string& file, const LibertyGroup& group, const std::string& name);

// The cell, and its pin by any of the pin group's names, also inside bus and bundle groups.
const LibertyGroup& find_cell(const Liberty& liberty, const std::string& name);
const LibertyGroup& find_pin(const Liberty& liberty, const LibertyGroup& cell, const std::string& name);

}
