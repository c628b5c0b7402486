#include <cctype>
#include <map>
#include <set>
#include <sstream>

#include "vardo/liberty.hpp"
#include "vardo/text.hpp"

namespace vardo::liberty {

namespace {

[[noreturn]] void fail(int line, const std::string& message) {
  throw LibertyError("line " + std::to_string(line) + ": " + message);
}

// TOKENS
struct Token {
  enum class Kind { word, string, punct, comment };
  Kind kind;
  std::string text;
  int line;
};

std::string trim(const std::string& s) {
  const auto first = s.find_first_not_of(" \t\r\n");
  if (first == std::string::npos) return "";
  return s.substr(first, s.find_last_not_of(" \t\r\n") - first + 1);
}

bool is_punct(char c) { return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ','; }

std::vector<Token> tokens(const std::string& s) {
  std::vector<Token> out;
  int line = 1;
  size_t i = 0;
  while (i < s.size()) {
    const char c = s[i];
    const char next = i + 1 < s.size() ? s[i + 1] : '\0';
    if (c == '\n') {
      ++line;
      ++i;
    } else if (c == '\\') {
      // line continuation: only blanks may follow the backslash
      size_t j = i + 1;
      while (j < s.size() && (s[j] == ' ' || s[j] == '\t' || s[j] == '\r')) ++j;
      if (j < s.size() && s[j] != '\n') fail(line, "a backslash that does not end its line");
      i = j;
    } else if (std::isspace(static_cast<unsigned char>(c))) {
      ++i;
    } else if (c == '/' && next == '*') {
      const auto end = s.find("*/", i + 2);
      if (end == std::string::npos) fail(line, "a comment that is not closed");
      const std::string body = s.substr(i + 2, end - i - 2);
      out.push_back({Token::Kind::comment, trim(body), line});
      for (char b : body) line += b == '\n';
      i = end + 2;
    } else if (c == '/' && next == '/') {
      const auto end = s.find('\n', i);
      out.push_back({Token::Kind::comment, trim(s.substr(i + 2, end == std::string::npos ? std::string::npos : end - i - 2)), line});
      i = end == std::string::npos ? s.size() : end;
    } else if (c == '"') {
      const int start = line;
      std::string text;
      for (++i;; ++i) {
        if (i >= s.size() || s[i] == '\n') fail(start, "a string that is not closed on its line");
        if (s[i] == '"') break;
        if (s[i] == '\\' && i + 1 < s.size() && s[i + 1] == '\n') {
          ++line;
          ++i;
        } else if (s[i] == '\\' && i + 1 < s.size() && s[i + 1] == '"') {
          text += '"';
          ++i;
        } else {
          text += s[i];
        }
      }
      out.push_back({Token::Kind::string, text, start});
      ++i;
    } else if (is_punct(c)) {
      out.push_back({Token::Kind::punct, std::string(1, c), line});
      ++i;
    } else {
      size_t j = i;
      while (j < s.size() && !std::isspace(static_cast<unsigned char>(s[j])) && !is_punct(s[j]) && s[j] != '"' && s[j] != '\\' &&
             !(s[j] == '/' && j + 1 < s.size() && (s[j + 1] == '*' || s[j + 1] == '/')))
        ++j;
      out.push_back({Token::Kind::word, s.substr(i, j - i), line});
      i = j;
    }
  }
  return out;
}

// GROUPS AND ATTRIBUTES
struct Value {
  std::string text;
  int line = 0;
};

// name : value ;  name (args) ;  name (args) { body }  or a comment (name empty, its text in args)
struct Statement {
  enum class Kind { simple, complex, group, comment };
  Kind kind = Kind::simple;
  std::string name;
  int line = 0;
  std::vector<Value> args;
  std::vector<Statement> body;
};

class Parser {
 public:
  explicit Parser(std::vector<Token> t) : tokens_(std::move(t)) {}

  // the one library group, with the comments around it
  std::vector<Statement> file() {
    std::vector<Statement> top;
    bool library = false;
    while (pos_ < tokens_.size()) {
      const Token& t = tokens_[pos_];
      if (t.kind == Token::Kind::comment) {
        top.push_back(comment());
        continue;
      }
      if (t.kind == Token::Kind::punct && t.text == "}") fail(t.line, "unbalanced braces: a '}' with no group open");
      if (library) fail(t.line, "'" + t.text + "' after the library group");
      top.push_back(statement());
      if (top.back().kind != Statement::Kind::group || top.back().name != "library")
        fail(top.back().line, "'" + top.back().name + "' outside the library group");
      library = true;
    }
    if (!library) throw LibertyError("no library group");
    return top;
  }

 private:
  std::vector<Token> tokens_;
  size_t pos_ = 0;

  int last_line() const { return tokens_.empty() ? 1 : tokens_.back().line; }

  const Token& next(const std::string& wanted) {
    if (pos_ >= tokens_.size()) fail(last_line(), "the text ends where " + wanted + " is expected");
    return tokens_[pos_++];
  }

  bool at(const char* punct) const {
    return pos_ < tokens_.size() && tokens_[pos_].kind == Token::Kind::punct && tokens_[pos_].text == punct;
  }

  void expect(const char* punct, const std::string& after) {
    const Token& t = next(std::string("'") + punct + "'");
    if (t.kind != Token::Kind::punct || t.text != punct) fail(t.line, std::string("'") + punct + "' expected after " + after + ", not '" + t.text + "'");
  }

  Value value(const std::string& after) {
    const Token& t = next("a value");
    if (t.kind != Token::Kind::word && t.kind != Token::Kind::string) fail(t.line, "a value expected after " + after + ", not '" + t.text + "'");
    return {t.text, t.line};
  }

  Statement comment() {
    const Token& t = tokens_[pos_++];
    Statement s;
    s.kind = Statement::Kind::comment;
    s.line = t.line;
    s.args.push_back({t.text, t.line});
    return s;
  }

  Statement statement() {
    const Token& name = next("a name");
    if (name.kind != Token::Kind::word) fail(name.line, "a name expected, not '" + name.text + "'");
    Statement s;
    s.name = name.text;
    s.line = name.line;
    const Token& t = next("':' or '('");
    if (t.kind == Token::Kind::punct && t.text == ":") {
      s.args.push_back(value(s.name + " :"));
      expect(";", s.name + " : " + s.args.back().text);
      return s;
    }
    if (t.kind != Token::Kind::punct || t.text != "(") fail(t.line, "':' or '(' expected after " + s.name + ", not '" + t.text + "'");
    if (!at(")"))
      for (;;) {
        s.args.push_back(value(s.name + " ("));
        if (at(")")) break;
        expect(",", "an argument of " + s.name);
      }
    expect(")", s.name + " (...");
    if (at(";")) {
      ++pos_;
      s.kind = Statement::Kind::complex;
      return s;
    }
    expect("{", s.name + " (...)");
    s.kind = Statement::Kind::group;
    for (;;) {
      if (pos_ >= tokens_.size()) fail(s.line, "unbalanced braces: the group " + s.name + " is not closed");
      const Token& u = tokens_[pos_];
      if (u.kind == Token::Kind::punct && u.text == "}") {
        ++pos_;
        return s;
      }
      s.body.push_back(u.kind == Token::Kind::comment ? comment() : statement());
    }
  }
};

// MODEL
// A table group's shape, as its template declares it.
struct Template {
  std::string variable_1, variable_2;
  std::vector<double> index_1, index_2;
};

std::string what(const Statement& s) { return s.name + (s.args.empty() ? "" : " " + s.args[0].text); }

void arguments(const Statement& s, size_t count) {
  if (s.args.size() != count) fail(s.line, s.name + " takes " + std::to_string(count) + " argument" + (count == 1 ? "" : "s"));
}

const std::string& text_of(const Statement& s) {
  if (s.kind != Statement::Kind::simple) fail(s.line, s.name + " is an attribute of the form '" + s.name + " : value;'");
  return s.args[0].text;
}

double number_of(const Statement& s) { return text::number<LibertyError>(text_of(s), "line " + std::to_string(s.line) + ": " + s.name); }

bool flag_of(const Statement& s) {
  const std::string v = text_of(s);
  if (v != "true" && v != "false") fail(s.line, s.name + " is true or false, not '" + v + "'");
  return v == "true";
}

std::vector<double> numbers(const Value& v, const std::string& name) {
  std::vector<double> out;
  if (trim(v.text).empty()) return out;
  std::string item;
  std::istringstream in(v.text);
  while (std::getline(in, item, ',')) out.push_back(text::number<LibertyError>(trim(item), "line " + std::to_string(v.line) + ": " + name));
  if (!v.text.empty() && v.text.back() == ',') fail(v.line, name + ": a list that ends in a comma");
  return out;
}

// Each attribute once a group; groups and voltage_map may repeat.
class Once {
 public:
  void operator()(const Statement& s) {
    if (s.kind == Statement::Kind::group || s.kind == Statement::Kind::comment || s.name == "voltage_map") return;
    if (!seen_.insert(s.name).second) fail(s.line, s.name + " given twice in one group");
  }

 private:
  std::set<std::string> seen_;
};

[[noreturn]] void unknown(const Statement& s, const std::string& group) {
  fail(s.line, "'" + s.name + "' is not read in a " + group + " group");
}

TimingType timing_type(const Statement& s) {
  static const std::map<std::string, TimingType> kTypes = {
      {"combinational", TimingType::combinational},
      {"rising_edge", TimingType::rising_edge},
      {"falling_edge", TimingType::falling_edge},
      {"clear", TimingType::clear},
      {"preset", TimingType::preset},
      {"setup_rising", TimingType::setup_rising},
      {"hold_rising", TimingType::hold_rising},
      {"recovery_rising", TimingType::recovery_rising},
      {"removal_rising", TimingType::removal_rising},
      {"min_pulse_width", TimingType::min_pulse_width},
  };
  const auto it = kTypes.find(text_of(s));
  if (it == kTypes.end()) fail(s.line, "unknown timing_type '" + text_of(s) + "'");
  return it->second;
}

Sense timing_sense(const Statement& s) {
  const std::string& v = text_of(s);
  if (v == "positive_unate") return Sense::positive_unate;
  if (v == "negative_unate") return Sense::negative_unate;
  if (v == "non_unate") return Sense::non_unate;
  fail(s.line, "unknown timing_sense '" + v + "'");
}

Direction direction(const Statement& s) {
  const std::string& v = text_of(s);
  if (v == "input") return Direction::input;
  if (v == "output") return Direction::output;
  if (v == "inout") return Direction::inout;
  if (v == "internal") return Direction::internal;
  fail(s.line, "unknown direction '" + v + "'");
}

void check_rising(const std::vector<double>& index, const Statement& s, const std::string& name) {
  for (size_t i = 1; i < index.size(); ++i)
    if (!(index[i] > index[i - 1])) fail(s.line, name + ": an index that does not rise");
}

class Reader {
 public:
  Library library(const std::vector<Statement>& top) {
    Library lib;
    bool seen = false;
    for (const auto& s : top) {
      if (s.kind == Statement::Kind::comment) {
        // the generator line comes before the library group
        if (!seen && lib.generator.empty()) lib.generator = s.args[0].text;
        continue;
      }
      seen = true;
      arguments(s, 1);
      lib.name = s.args[0].text;
      header(s, lib);
    }
    return lib;
  }

 private:
  std::map<std::string, Template> templates_;

  void fixed(const Statement& s, const std::string& expected) {
    std::string given;
    for (const auto& a : s.args) given += (given.empty() ? "" : ", ") + a.text;
    if (text::lower(given) != text::lower(expected)) fail(s.line, s.name + " is '" + given + "'; the model holds '" + expected + "' only");
  }

  void fixed_number(const Statement& s, double expected) {
    if (number_of(s) != expected) fail(s.line, s.name + " is " + text_of(s) + "; the model holds " + text::fmt(expected) + " only");
  }

  void header(const Statement& group, Library& lib) {
    static const std::map<std::string, std::string> kFixed = {
        {"technology", "cmos"},      {"delay_model", "table_lookup"}, {"bus_naming_style", "%s[%d]"},
        {"time_unit", "1ns"},        {"voltage_unit", "1V"},          {"current_unit", "1mA"},
        {"leakage_power_unit", "1nW"}, {"pulling_resistance_unit", "1kohm"}, {"capacitive_load_unit", "1, pf"},
    };
    static const std::map<std::string, double> kFixedNumbers = {
        {"default_cell_leakage_power", 0}, {"default_fanout_load", 1},    {"default_inout_pin_cap", 0},
        {"default_input_pin_cap", 0},      {"default_output_pin_cap", 0},
    };
    auto& t = lib.thresholds;
    const std::map<std::string, double*> kNumbers = {
        {"default_max_transition", &lib.default_max_transition},
        {"input_threshold_pct_rise", &t.input_rise},
        {"input_threshold_pct_fall", &t.input_fall},
        {"output_threshold_pct_rise", &t.output_rise},
        {"output_threshold_pct_fall", &t.output_fall},
        {"slew_lower_threshold_pct_rise", &t.slew_lower_rise},
        {"slew_lower_threshold_pct_fall", &t.slew_lower_fall},
        {"slew_upper_threshold_pct_rise", &t.slew_upper_rise},
        {"slew_upper_threshold_pct_fall", &t.slew_upper_fall},
        {"slew_derate_from_library", &t.slew_derate},
    };
    std::map<std::string, const Statement*> nominal;
    const Statement* conditions = nullptr;
    const Statement* default_conditions = nullptr;
    std::set<std::string> cells;
    Once once;
    for (const auto& s : group.body) {
      once(s);
      if (s.kind == Statement::Kind::comment) continue;
      if (kFixed.count(s.name)) {
        fixed(s, kFixed.at(s.name));
      } else if (kFixedNumbers.count(s.name)) {
        fixed_number(s, kFixedNumbers.at(s.name));
      } else if (kNumbers.count(s.name)) {
        *kNumbers.at(s.name) = number_of(s);
      } else if (s.name == "nom_process" || s.name == "nom_voltage" || s.name == "nom_temperature") {
        number_of(s);
        nominal[s.name] = &s;
      } else if (s.name == "operating_conditions" && s.kind == Statement::Kind::group) {
        if (conditions) fail(s.line, "a second operating_conditions group; the model holds one corner");
        conditions = &s;
      } else if (s.name == "default_operating_conditions") {
        text_of(s);
        default_conditions = &s;
      } else if (s.name == "voltage_map" && s.kind == Statement::Kind::complex) {
        arguments(s, 2);
        lib.voltage_map.emplace_back(s.args[0].text, text::number<LibertyError>(s.args[1].text, "line " + std::to_string(s.line) + ": voltage_map"));
      } else if ((s.name == "lu_table_template" || s.name == "power_lut_template") && s.kind == Statement::Kind::group) {
        read_template(s);
      } else if (s.name == "cell" && s.kind == Statement::Kind::group) {
        lib.cells.push_back(cell(s));
        if (!cells.insert(lib.cells.back().name).second) fail(s.line, "a second cell " + lib.cells.back().name);
      } else {
        unknown(s, "library");
      }
    }

    // CORNER
    if (!conditions) fail(group.line, "no operating_conditions group");
    arguments(*conditions, 1);
    auto& k = lib.corner;
    k.name = conditions->args[0].text;
    std::map<std::string, double*> corner = {{"process", &k.process_factor}, {"voltage", &k.voltage}, {"temperature", &k.temperature}};
    Once in_conditions;
    for (const auto& s : conditions->body) {
      in_conditions(s);
      if (s.kind == Statement::Kind::comment) continue;
      if (!corner.count(s.name)) unknown(s, "operating_conditions");
      *corner.at(s.name) = number_of(s);
    }
    for (const auto& [name, s] : nominal) {
      const std::string own = name.substr(4);
      if (number_of(*s) != *corner.at(own))
        fail(s->line, name + " " + text_of(*s) + " differs from the " + own + " of operating_conditions " + k.name);
    }
    if (default_conditions && text_of(*default_conditions) != k.name)
      fail(default_conditions->line, "default_operating_conditions names " + text_of(*default_conditions) + ", not " + k.name);
  }

  void read_template(const Statement& group) {
    arguments(group, 1);
    Template t;
    Once once;
    for (const auto& s : group.body) {
      once(s);
      if (s.kind == Statement::Kind::comment) continue;
      if (s.name == "variable_1") {
        t.variable_1 = text_of(s);
      } else if (s.name == "variable_2") {
        t.variable_2 = text_of(s);
      } else if (s.name == "index_1" && s.kind == Statement::Kind::complex) {
        arguments(s, 1);
        t.index_1 = numbers(s.args[0], "index_1");
      } else if (s.name == "index_2" && s.kind == Statement::Kind::complex) {
        arguments(s, 1);
        t.index_2 = numbers(s.args[0], "index_2");
      } else {
        unknown(s, group.name);
      }
    }
    if (t.variable_1.empty()) fail(group.line, what(group) + ": no variable_1");
    if (!templates_.emplace(group.args[0].text, t).second) fail(group.line, "a second template " + group.args[0].text);
  }

  Table table(const Statement& group) {
    arguments(group, 1);
    const std::string name = group.name;
    Table t;
    std::optional<Template> shape;
    if (group.args[0].text != "scalar") {
      const auto it = templates_.find(group.args[0].text);
      if (it == templates_.end()) fail(group.line, name + ": unknown template " + group.args[0].text);
      shape = it->second;
      t.variable_1 = shape->variable_1;
      t.variable_2 = shape->variable_2;
    }
    const Statement* values = nullptr;
    bool index_1 = false, index_2 = false;
    Once once;
    for (const auto& s : group.body) {
      once(s);
      if (s.kind == Statement::Kind::comment) continue;
      if (s.kind != Statement::Kind::complex) unknown(s, name);
      if (s.name == "values") {
        values = &s;
      } else if (s.name == "index_1" && shape) {
        arguments(s, 1);
        t.index_1 = numbers(s.args[0], name + " index_1");
        check_rising(t.index_1, s, name);
        index_1 = true;
      } else if (s.name == "index_2" && shape && !shape->variable_2.empty()) {
        arguments(s, 1);
        t.index_2 = numbers(s.args[0], name + " index_2");
        check_rising(t.index_2, s, name);
        index_2 = true;
      } else {
        unknown(s, name + " (\"" + group.args[0].text + "\")");
      }
    }
    if (!values) fail(group.line, name + ": no values");
    if (shape && !index_1) t.index_1 = shape->index_1;
    if (shape && !index_2) t.index_2 = shape->index_2;
    for (const auto& row : values->args) t.values.push_back(numbers(row, name + " values"));

    // sizes
    const int line = values->line;
    if (!shape) {
      if (t.values.size() != 1 || t.values[0].size() != 1) fail(line, name + ": a scalar table holds one value");
    } else if (t.index_1.empty()) {
      fail(group.line, name + ": no index_1");
    } else if (t.variable_2.empty()) {
      if (t.values.size() != 1 || t.values[0].size() != t.index_1.size())
        fail(line, name + ": a 1-D table holds one row of " + std::to_string(t.index_1.size()) + " values (index_1)");
    } else {
      if (t.index_2.empty()) fail(group.line, name + ": no index_2");
      if (t.values.size() != t.index_1.size())
        fail(line, name + ": " + std::to_string(t.values.size()) + " rows of values for an index_1 of " + std::to_string(t.index_1.size()));
      for (size_t i = 0; i < t.values.size(); ++i)
        if (t.values[i].size() != t.index_2.size())
          fail(values->args[i].line, name + ": row " + std::to_string(i + 1) + " holds " + std::to_string(t.values[i].size()) +
                                         " values for an index_2 of " + std::to_string(t.index_2.size()));
    }
    return t;
  }

  Cell cell(const Statement& group) {
    arguments(group, 1);
    Cell c;
    c.name = group.args[0].text;
    std::set<std::string> pins;
    Once once;
    for (const auto& s : group.body) {
      once(s);
      if (s.kind == Statement::Kind::comment) {
        c.notes.push_back(s.args[0].text);
      } else if (s.name == "area") {
        c.area = number_of(s);
      } else if (s.name == "cell_footprint") {
        c.footprint = text_of(s);
      } else if (s.name == "cell_leakage_power") {
        c.cell_leakage_power = number_of(s);
      } else if (s.name == "leakage_power" && s.kind == Statement::Kind::group) {
        c.leakage.push_back(leakage(s));
      } else if (s.name == "pg_pin" && s.kind == Statement::Kind::group) {
        c.pg_pins.push_back(pg_pin(s));
      } else if (s.name == "ff" && s.kind == Statement::Kind::group) {
        if (c.ff) fail(s.line, c.name + ": a second ff group");
        c.ff = flip_flop(s);
      } else if (s.name == "pin" && s.kind == Statement::Kind::group) {
        c.pins.push_back(pin(s));
        if (!pins.insert(c.pins.back().name).second) fail(s.line, c.name + ": a second pin " + c.pins.back().name);
      } else {
        unknown(s, "cell");
      }
    }
    return c;
  }

  Leakage leakage(const Statement& group) {
    arguments(group, 0);
    Leakage l;
    bool value = false;
    Once once;
    for (const auto& s : group.body) {
      once(s);
      if (s.kind == Statement::Kind::comment) continue;
      if (s.name == "when") {
        l.when = text_of(s);
      } else if (s.name == "value") {
        l.value = number_of(s);
        value = true;
      } else {
        unknown(s, "leakage_power");
      }
    }
    if (!value) fail(group.line, "leakage_power without a value");
    return l;
  }

  PgPin pg_pin(const Statement& group) {
    arguments(group, 1);
    PgPin g;
    g.name = group.args[0].text;
    Once once;
    for (const auto& s : group.body) {
      once(s);
      if (s.kind == Statement::Kind::comment) continue;
      if (s.name == "pg_type") {
        g.pg_type = text_of(s);
      } else if (s.name == "voltage_name") {
        g.voltage_name = text_of(s);
      } else if (s.name == "related_bias_pin") {
        g.related_bias_pin = text_of(s);
      } else if (s.name == "physical_connection") {
        if (text_of(s) != "device_layer") fail(s.line, "physical_connection '" + text_of(s) + "'; the model holds device_layer only");
        g.device_layer = true;
      } else {
        unknown(s, "pg_pin");
      }
    }
    return g;
  }

  FlipFlop flip_flop(const Statement& group) {
    arguments(group, 2);
    FlipFlop f;
    f.state = group.args[0].text;
    f.state_n = group.args[1].text;
    const std::map<std::string, std::string*> fields = {
        {"clocked_on", &f.clocked_on}, {"next_state", &f.next_state},
        {"clear", &f.clear},           {"preset", &f.preset},
        {"clear_preset_var1", &f.clear_preset_var1}, {"clear_preset_var2", &f.clear_preset_var2},
    };
    Once once;
    for (const auto& s : group.body) {
      once(s);
      if (s.kind == Statement::Kind::comment) continue;
      if (!fields.count(s.name)) unknown(s, "ff");
      *fields.at(s.name) = text_of(s);
    }
    return f;
  }

  Pin pin(const Statement& group) {
    arguments(group, 1);
    Pin p;
    p.name = group.args[0].text;
    // absent supplies stay absent
    p.related_power_pin.clear();
    p.related_ground_pin.clear();
    const std::map<std::string, std::optional<double>*> figures = {
        {"capacitance", &p.capacitance},       {"rise_capacitance", &p.rise_capacitance},
        {"fall_capacitance", &p.fall_capacitance}, {"max_transition", &p.max_transition},
        {"max_capacitance", &p.max_capacitance},
    };
    Once once;
    for (const auto& s : group.body) {
      once(s);
      if (s.kind == Statement::Kind::comment) continue;
      if (figures.count(s.name)) {
        *figures.at(s.name) = number_of(s);
      } else if (s.name == "direction") {
        p.direction = direction(s);
      } else if (s.name == "function") {
        p.function = text_of(s);
      } else if (s.name == "clock") {
        p.clock = flag_of(s);
      } else if (s.name == "related_power_pin") {
        p.related_power_pin = text_of(s);
      } else if (s.name == "related_ground_pin") {
        p.related_ground_pin = text_of(s);
      } else if (s.name == "internal_power" && s.kind == Statement::Kind::group) {
        p.internal_power.push_back(power(s));
      } else if (s.name == "timing" && s.kind == Statement::Kind::group) {
        p.timing.push_back(timing(s));
      } else {
        unknown(s, "pin");
      }
    }
    return p;
  }

  InternalPower power(const Statement& group) {
    arguments(group, 0);
    InternalPower p;
    Once once;
    for (const auto& s : group.body) {
      once(s);
      if (s.kind == Statement::Kind::comment) continue;
      if (s.name == "related_pin") {
        p.related_pin = text_of(s);
      } else if (s.name == "when") {
        p.when = text_of(s);
      } else if (s.name == "rise_power" && s.kind == Statement::Kind::group) {
        if (p.rise_power) fail(s.line, "a second rise_power");
        p.rise_power = table(s);
      } else if (s.name == "fall_power" && s.kind == Statement::Kind::group) {
        if (p.fall_power) fail(s.line, "a second fall_power");
        p.fall_power = table(s);
      } else {
        unknown(s, "internal_power");
      }
    }
    return p;
  }

  Timing timing(const Statement& group) {
    arguments(group, 0);
    Timing t;
    const std::map<std::string, std::optional<Table>*> tables = {
        {"cell_rise", &t.cell_rise},           {"cell_fall", &t.cell_fall},
        {"rise_transition", &t.rise_transition}, {"fall_transition", &t.fall_transition},
        {"rise_constraint", &t.rise_constraint}, {"fall_constraint", &t.fall_constraint},
    };
    Once once;
    for (const auto& s : group.body) {
      once(s);
      if (s.kind == Statement::Kind::comment) continue;
      if (tables.count(s.name) && s.kind == Statement::Kind::group) {
        if (*tables.at(s.name)) fail(s.line, "a second " + s.name);
        *tables.at(s.name) = table(s);
      } else if (s.name == "related_pin") {
        t.related_pin = text_of(s);
      } else if (s.name == "related_output_pin") {
        t.related_output_pin = text_of(s);
      } else if (s.name == "timing_type") {
        t.type = timing_type(s);
      } else if (s.name == "timing_sense") {
        t.sense = timing_sense(s);
      } else if (s.name == "when") {
        t.when = text_of(s);
      } else if (s.name == "sdf_cond") {
        t.sdf_cond = text_of(s);
      } else {
        unknown(s, "timing");
      }
    }
    if (t.related_pin.empty()) fail(group.line, "a timing group without related_pin");
    return t;
  }
};

}  // namespace

Library read_library(const std::string& text) { return Reader().library(Parser(tokens(text)).file()); }

Library read_library_file(const std::string& path) {
  const auto text = text::read_text<LibertyError>(path, "Liberty");
  try {
    return read_library(text);
  } catch (const LibertyError& e) {
    throw LibertyError(path + ": " + e.what());
  }
}

}  // namespace vardo::liberty
