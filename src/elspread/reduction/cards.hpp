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
[[noreturn]] void fail(const std::string& file, int line_number, const std::string& message);

}
