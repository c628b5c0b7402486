#include "vardo/z3run.hpp"

#include <cerrno>
#include <climits>
#include <csignal>
#include <cstring>
#include <fstream>
#include <sstream>

#include <fcntl.h>
#include <poll.h>
#include <spawn.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

extern char** environ;

namespace vardo::smt {

namespace {

bool is_space(char c) { return c == ' ' || c == '\t' || c == '\n' || c == '\r' || c == '\f' || c == '\v'; }

// A character that ends an SMT-LIB2 simple symbol or numeral.
bool ends_atom(char c) { return is_space(c) || c == '(' || c == ')' || c == '"' || c == ';' || c == '|'; }

std::string trim(const std::string& s) {
    size_t b = 0, e = s.size();
    while (b < e && is_space(s[b])) ++b;
    while (e > b && is_space(s[e - 1])) --e;
    return s.substr(b, e - b);
}

std::vector<std::string> split_lines(const std::string& text) {
    std::vector<std::string> lines;
    std::string cur;
    for (char c : text) {
        if (c == '\n') {
            if (!cur.empty() && cur.back() == '\r') cur.pop_back();
            lines.push_back(cur);
            cur.clear();
        } else {
            cur += c;
        }
    }
    if (!cur.empty()) {
        if (cur.back() == '\r') cur.pop_back();
        lines.push_back(cur);
    }
    return lines;
}

std::string quote_line(const std::string& line) {
    constexpr size_t max_len = 200;
    if (line.size() <= max_len) return "'" + line + "'";
    return "'" + line.substr(0, max_len) + "...'";
}

// Lexer state for parenthesised z3 output that may span lines.
struct BlockScanner {
    int depth = 0;
    bool in_string = false;
    bool in_quoted = false;

    bool inside() const { return depth > 0 || in_string || in_quoted; }

    // Scans one line. Returns false when text stands outside any block (after the depth
    // returns to 0 on this line) or a ')' has no '('.
    bool scan(const std::string& line) {
        for (size_t i = 0; i < line.size(); ++i) {
            char c = line[i];
            if (in_string) {
                if (c == '"') {
                    if (i + 1 < line.size() && line[i + 1] == '"') ++i;
                    else in_string = false;
                }
                continue;
            }
            if (in_quoted) {
                if (c == '|') in_quoted = false;
                continue;
            }
            if (depth == 0) {
                if (is_space(c)) continue;
                if (c != '(') return false;
            }
            if (c == '(') ++depth;
            else if (c == ')') --depth;
            else if (c == '"') in_string = true;
            else if (c == '|') in_quoted = true;
            if (depth < 0) return false;
        }
        return true;
    }
};

}  // namespace

int count_check_sat(const std::string& text) {
    int count = 0;
    int depth = 0;
    bool expect_command = false;  // the next token is the head of a top-level command
    const size_t n = text.size();
    size_t i = 0;
    while (i < n) {
        char c = text[i];
        if (c == ';') {  // comment to the end of the line
            while (i < n && text[i] != '\n') ++i;
            continue;
        }
        if (c == '"') {  // string literal; "" is an escaped quote
            expect_command = false;
            ++i;
            while (i < n) {
                if (text[i] == '"') {
                    if (i + 1 < n && text[i + 1] == '"') { i += 2; continue; }
                    break;
                }
                ++i;
            }
            ++i;
            continue;
        }
        if (c == '|') {  // quoted symbol; no escapes
            expect_command = false;
            ++i;
            while (i < n && text[i] != '|') ++i;
            ++i;
            continue;
        }
        if (is_space(c)) { ++i; continue; }
        if (c == '(') {
            ++depth;
            expect_command = (depth == 1);
            ++i;
            continue;
        }
        if (c == ')') {
            if (depth > 0) --depth;
            expect_command = false;
            ++i;
            continue;
        }
        size_t b = i;
        while (i < n && !ends_atom(text[i])) ++i;
        if (i == b) ++i;  // every atom-ending character is handled above; this keeps the scan moving
        if (expect_command) {
            std::string head = text.substr(b, i - b);
            if (head == "check-sat" || head == "check-sat-assuming" || head == "check-sat-using") ++count;
        }
        expect_command = false;
    }
    return count;
}

Z3Answer judge_z3_output(const std::string& stdout_text, int exit_code, int expected_checks) {
    if (expected_checks < 0)
        throw Z3Error("z3: expected count of check-sat is negative (" + std::to_string(expected_checks) + ")");
    const std::vector<std::string> lines = split_lines(stdout_text);

    for (size_t k = 0; k < lines.size(); ++k) {
        if (lines[k].find("(error") != std::string::npos)
            throw Z3Error("z3 reported an error (exit code " + std::to_string(exit_code) + "), output line " +
                          std::to_string(k + 1) + ": " + quote_line(lines[k]));
    }
    if (exit_code != 0)
        throw Z3Error("z3 exit code " + std::to_string(exit_code) + " (0 expected)");

    Z3Answer answer;
    BlockScanner scanner;
    for (size_t k = 0; k < lines.size(); ++k) {
        const std::string& line = lines[k];
        const std::string where = "output line " + std::to_string(k + 1) + ": " + quote_line(line);
        if (!scanner.inside()) {
            const std::string t = trim(line);
            if (t.empty()) continue;
            if (t == "sat" || t == "unsat") {
                answer.verdicts.push_back(t);
                continue;
            }
            if (t == "unknown")
                throw Z3Unknown("z3 answered unknown for check-sat " + std::to_string(answer.verdicts.size() + 1) +
                              " (a limit ran out; undecided is not a pass), " + where);
            if (t[0] != '(') throw Z3Error("z3 printed a line that is neither a verdict nor a value block, " + where);
        }
        if (!scanner.scan(line))
            throw Z3Error("z3 printed text outside a value block or an unmatched ')', " + where);
        answer.values += line;
        answer.values += '\n';
    }
    if (scanner.inside())
        throw Z3Error("z3 output ends inside an unterminated value block (depth " + std::to_string(scanner.depth) +
                      ")");
    if (static_cast<int>(answer.verdicts.size()) != expected_checks)
        throw Z3Error("z3 printed " + std::to_string(answer.verdicts.size()) + " verdicts for " +
                      std::to_string(expected_checks) + " check-sat commands");
    return answer;
}

namespace {

std::string read_text_file(const std::string& path, const char* what) {
    struct stat st {};
    if (::stat(path.c_str(), &st) != 0 || !S_ISREG(st.st_mode))
        throw Z3Error(std::string("z3: ") + what + " not found: " + path);
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Z3Error(std::string("z3: cannot read ") + what + ": " + path);
    std::ostringstream ss;
    ss << in.rdbuf();
    if (in.bad()) throw Z3Error(std::string("z3: cannot read ") + what + ": " + path);
    return ss.str();
}

struct Pipe {
    int fd[2] = {-1, -1};
    Pipe() {
        if (::pipe2(fd, O_CLOEXEC) != 0) throw Z3Error(std::string("z3: pipe failed: ") + std::strerror(errno));
    }
    ~Pipe() {
        close_end(0);
        close_end(1);
    }
    void close_end(int k) {
        if (fd[k] >= 0) {
            ::close(fd[k]);
            fd[k] = -1;
        }
    }
    Pipe(const Pipe&) = delete;
    Pipe& operator=(const Pipe&) = delete;
};

struct FileActions {
    posix_spawn_file_actions_t fa;
    FileActions() {
        if (posix_spawn_file_actions_init(&fa) != 0) throw Z3Error("z3: posix_spawn_file_actions_init failed");
    }
    ~FileActions() { posix_spawn_file_actions_destroy(&fa); }
    FileActions(const FileActions&) = delete;
    FileActions& operator=(const FileActions&) = delete;
};

// Reads both pipes until both reach end of file.
void drain(int out_fd, int err_fd, std::string& out, std::string& err) {
    struct pollfd fds[2] = {{out_fd, POLLIN, 0}, {err_fd, POLLIN, 0}};
    std::string* sinks[2] = {&out, &err};
    int open_count = 2;
    char buf[65536];
    while (open_count > 0) {
        int r = ::poll(fds, 2, -1);
        if (r < 0) {
            if (errno == EINTR) continue;
            throw Z3Error(std::string("z3: poll failed: ") + std::strerror(errno));
        }
        for (int k = 0; k < 2; ++k) {
            if (fds[k].fd < 0 || fds[k].revents == 0) continue;
            ssize_t got = ::read(fds[k].fd, buf, sizeof buf);
            if (got > 0) {
                sinks[k]->append(buf, static_cast<size_t>(got));
            } else if (got == 0 || (errno != EINTR && errno != EAGAIN)) {
                fds[k].fd = -1;
                --open_count;
            }
        }
    }
}

}  // namespace

Z3Answer run_z3(const std::string& z3_path, const std::string& smt2_path, bool print_model) {
    struct stat st {};
    if (::stat(z3_path.c_str(), &st) != 0 || !S_ISREG(st.st_mode) || ::access(z3_path.c_str(), X_OK) != 0)
        throw Z3Error("z3: solver binary not found or not executable: " + z3_path);
    const std::string text = read_text_file(smt2_path, "SMT-LIB2 file");
    const int checks = count_check_sat(text);

    Pipe out_pipe, err_pipe;
    FileActions actions;
    if (posix_spawn_file_actions_addopen(&actions.fa, 0, "/dev/null", O_RDONLY, 0) != 0 ||
        posix_spawn_file_actions_adddup2(&actions.fa, out_pipe.fd[1], 1) != 0 ||
        posix_spawn_file_actions_adddup2(&actions.fa, err_pipe.fd[1], 2) != 0)
        throw Z3Error("z3: posix_spawn file actions failed");

    std::vector<std::string> args = {z3_path, "-smt2"};
    if (print_model) args.push_back("-model");
    args.push_back(smt2_path);
    std::vector<char*> argv;
    for (auto& a : args) argv.push_back(a.data());
    argv.push_back(nullptr);

    pid_t pid = -1;
    int rc = posix_spawn(&pid, z3_path.c_str(), &actions.fa, nullptr, argv.data(), environ);
    out_pipe.close_end(1);
    err_pipe.close_end(1);
    if (rc != 0) throw Z3Error("z3: cannot start " + z3_path + ": " + std::strerror(rc));

    std::string out, err;
    try {
        drain(out_pipe.fd[0], err_pipe.fd[0], out, err);
    } catch (...) {
        int status = 0;
        ::kill(pid, SIGKILL);
        while (::waitpid(pid, &status, 0) < 0 && errno == EINTR) {
        }
        throw;
    }
    int status = 0;
    while (::waitpid(pid, &status, 0) < 0) {
        if (errno != EINTR) throw Z3Error(std::string("z3: waitpid failed: ") + std::strerror(errno));
    }
    const std::string where = "z3 on " + smt2_path + ": ";
    if (WIFSIGNALED(status))
        throw Z3Error(where + "killed by signal " + std::to_string(WTERMSIG(status)));
    if (!WIFEXITED(status)) throw Z3Error(where + "ended without an exit code");
    const int exit_code = WEXITSTATUS(status);
    if (!trim(err).empty())
        throw Z3Error(where + "wrote to stderr (exit code " + std::to_string(exit_code) + "): " +
                      quote_line(trim(err)));
    try {
        return judge_z3_output(out, exit_code, checks);
    } catch (const Z3Unknown& e) {
        throw Z3Unknown(where + e.what());
    } catch (const Z3Error& e) {
        throw Z3Error(where + e.what());
    }
}

namespace {

struct Token {
    enum Kind { Open, Close, Atom, Quoted, String, End } kind;
    std::string text;
    int line;
};

class ValueLexer {
public:
    explicit ValueLexer(const std::string& t) : text_(t) {}

    Token next() {
        skip();
        if (pos_ >= text_.size()) return {Token::End, "", line_};
        char c = text_[pos_];
        if (c == '(') { ++pos_; return {Token::Open, "(", line_}; }
        if (c == ')') { ++pos_; return {Token::Close, ")", line_}; }
        int start_line = line_;
        if (c == '|') {
            size_t end = text_.find('|', pos_ + 1);
            if (end == std::string::npos) throw garbled("unterminated |quoted| symbol", start_line);
            std::string s = text_.substr(pos_ + 1, end - pos_ - 1);
            count_lines(pos_, end + 1);
            pos_ = end + 1;
            return {Token::Quoted, s, start_line};
        }
        if (c == '"') {
            size_t i = pos_ + 1;
            while (i < text_.size()) {
                if (text_[i] == '"') {
                    if (i + 1 < text_.size() && text_[i + 1] == '"') { i += 2; continue; }
                    break;
                }
                ++i;
            }
            if (i >= text_.size()) throw garbled("unterminated string literal", start_line);
            std::string s = text_.substr(pos_, i + 1 - pos_);
            count_lines(pos_, i + 1);
            pos_ = i + 1;
            return {Token::String, s, start_line};
        }
        size_t b = pos_;
        while (pos_ < text_.size() && !ends_atom(text_[pos_])) ++pos_;
        if (pos_ == b) throw garbled(std::string("unexpected character '") + c + "'", start_line);
        return {Token::Atom, text_.substr(b, pos_ - b), start_line};
    }

    static Z3Error garbled(const std::string& what, int line) {
        return Z3Error("z3 get-value text is garbled at line " + std::to_string(line) + ": " + what);
    }

private:
    void skip() {
        while (pos_ < text_.size()) {
            char c = text_[pos_];
            if (c == ';') {
                while (pos_ < text_.size() && text_[pos_] != '\n') ++pos_;
            } else if (is_space(c)) {
                if (c == '\n') ++line_;
                ++pos_;
            } else {
                break;
            }
        }
    }
    void count_lines(size_t from, size_t to) {
        for (size_t i = from; i < to; ++i)
            if (text_[i] == '\n') ++line_;
    }
    const std::string& text_;
    size_t pos_ = 0;
    int line_ = 1;
};

bool all_digits(const std::string& s) {
    if (s.empty()) return false;
    for (char c : s)
        if (c < '0' || c > '9') return false;
    return true;
}

// Parses a numeral into its magnitude; false on overflow of unsigned long long.
bool parse_magnitude(const std::string& s, unsigned long long& out) {
    unsigned long long v = 0;
    for (char c : s) {
        unsigned d = static_cast<unsigned>(c - '0');
        if (v > (~0ULL - d) / 10) return false;
        v = v * 10 + d;
    }
    out = v;
    return true;
}

std::string describe(const Token& t) {
    switch (t.kind) {
        case Token::Open: return "'('";
        case Token::Close: return "')'";
        case Token::End: return "end of text";
        default: return "'" + t.text + "'";
    }
}

long long parse_value(ValueLexer& lex, const std::string& name) {
    Token t = lex.next();
    if (t.kind == Token::Atom) {
        if (t.text == "true") return 1;
        if (t.text == "false") return 0;
        if (!all_digits(t.text))
            throw ValueLexer::garbled("value of " + name + " is not an integer or a Boolean: " + describe(t), t.line);
        unsigned long long m = 0;
        if (!parse_magnitude(t.text, m) || m > static_cast<unsigned long long>(LLONG_MAX))
            throw ValueLexer::garbled("value of " + name + " is out of range: " + t.text, t.line);
        return static_cast<long long>(m);
    }
    if (t.kind == Token::Open) {
        Token op = lex.next();
        if (op.kind != Token::Atom || op.text != "-")
            throw ValueLexer::garbled("value of " + name + " is not an integer or a Boolean: '(' then " +
                                          describe(op),
                                      op.line);
        Token num = lex.next();
        if (num.kind != Token::Atom || !all_digits(num.text))
            throw ValueLexer::garbled("value of " + name + ": (- ...) needs a numeral, got " + describe(num),
                                      num.line);
        Token close = lex.next();
        if (close.kind != Token::Close)
            throw ValueLexer::garbled("value of " + name + ": (- N) not closed, got " + describe(close),
                                      close.line);
        unsigned long long m = 0;
        const unsigned long long limit = static_cast<unsigned long long>(LLONG_MAX) + 1ULL;
        if (!parse_magnitude(num.text, m) || m > limit)
            throw ValueLexer::garbled("value of " + name + " is out of range: -" + num.text, num.line);
        if (m == limit) return LLONG_MIN;
        return -static_cast<long long>(m);
    }
    throw ValueLexer::garbled("value of " + name + " is missing: got " + describe(t), t.line);
}

}  // namespace

std::map<std::string, long long> parse_values(const std::string& values_text) {
    std::map<std::string, long long> values;
    ValueLexer lex(values_text);
    int blocks = 0;
    for (;;) {
        Token t = lex.next();
        if (t.kind == Token::End) break;
        if (t.kind != Token::Open)
            throw ValueLexer::garbled("a get-value block starts with '(', got " + describe(t), t.line);
        ++blocks;
        int pairs = 0;
        for (;;) {
            Token p = lex.next();
            if (p.kind == Token::Close) break;
            if (p.kind != Token::Open)
                throw ValueLexer::garbled("expected '(' name value ')' or ')', got " + describe(p), p.line);
            Token name = lex.next();
            if (name.kind == Token::Atom && name.text == "define-fun") {
                // model form (z3 -model): (define-fun NAME () SORT VALUE)
                name = lex.next();
                if (name.kind != Token::Atom && name.kind != Token::Quoted)
                    throw ValueLexer::garbled("define-fun without a name, got " + describe(name), name.line);
                Token a = lex.next(), b = lex.next(), sort = lex.next();
                if (a.kind != Token::Open || b.kind != Token::Close)
                    throw ValueLexer::garbled("define-fun " + name.text + " takes arguments: not a constant", a.line);
                if (sort.kind != Token::Atom || (sort.text != "Int" && sort.text != "Bool"))
                    throw ValueLexer::garbled("define-fun " + name.text + " has sort " + describe(sort) +
                                                  ", not Int or Bool",
                                              sort.line);
            } else if (name.kind != Token::Atom && name.kind != Token::Quoted)
                throw ValueLexer::garbled("expected a name, got " + describe(name), name.line);
            if (name.kind == Token::Atom && (all_digits(name.text) || name.text == "true" || name.text == "false"))
                throw ValueLexer::garbled("expected a name, got the constant " + describe(name), name.line);
            long long v = parse_value(lex, name.text);
            Token close = lex.next();
            if (close.kind != Token::Close)
                throw ValueLexer::garbled("pair for " + name.text + " not closed, got " + describe(close),
                                          close.line);
            auto [it, inserted] = values.emplace(name.text, v);
            if (!inserted && it->second != v)
                throw ValueLexer::garbled("name " + name.text + " has two values: " + std::to_string(it->second) +
                                              " and " + std::to_string(v),
                                          name.line);
            ++pairs;
        }
        if (pairs == 0) throw ValueLexer::garbled("empty get-value block '()'", t.line);
    }
    if (blocks == 0) throw Z3Error("z3 get-value text is empty: no block to parse");
    return values;
}

}  // namespace vardo::smt
