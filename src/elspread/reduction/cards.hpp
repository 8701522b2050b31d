#pragma once

#include <string>
#include <vector>

namespace elspread {

struct Card {
    int line_number = 0;
    std::vector<std::string> words;
};

std::vector<Card> split_cards(const std::string& text, const std::string& file);
std::string lower(std::string text);
// The whole of a file; one that cannot be opened or read fails as FILE:0 with what it was to hold.
std::string read_file_text(const std::string& path, const std::string& what);

[[noreturn]] void fail(const std::string& file, int line_number, const std::string& message);

}
