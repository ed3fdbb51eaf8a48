# ============================================================================
# shapes.test  legal array shapes and power-of-two sizes
# ============================================================================

package require tcltest 2.5
namespace import -force ::tcltest::*

package require hullpath::shapes

# Shapes of a size as (r,c) pairs in the order given.
proc shapes_pairs {bits word} {
    lmap shape [::hullpath::shapes::list $bits $word] {
        format (%d,%d) [dict get $shape r] [dict get $shape c]
    }
}

# ---------------------------------------------------------------- exponent

test shapes-exponent {a power of two gives its exponent} -body {
    list [::hullpath::shapes::exponent 16384 --bits] \
        [::hullpath::shapes::exponent 32 --word] \
        [::hullpath::shapes::exponent 1 --word]
} -result {14 5 0}

test shapes-exponent-odd {a size that is no power of two fails naming it} -body {
    ::hullpath::shapes::exponent 3000 --bits
} -returnCodes error -result {hullpath: --bits 3000 is not a power of two}

test shapes-exponent-neighbours {one either side of a power of two fails} -body {
    lmap value {16383 16385} {
        catch {::hullpath::shapes::exponent $value --bits}
    }
} -result {1 1}

test shapes-exponent-zero {zero and negatives fail} -body {
    lmap value {0 -16384 -1} {
        catch {::hullpath::shapes::exponent $value --bits}
    }
} -result {1 1 1}

test shapes-exponent-spellings {other spellings of 16384 fail} -body {
    lmap value {16384.0 1e4 16384e0 0x4000 0o40000 0b100 " 16384" "16384 "
            +16384 016384 040 "" "16 384" 16384x} {
        catch {::hullpath::shapes::exponent $value --bits}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test shapes-exponent-empty {an empty value is quoted in the message} -body {
    ::hullpath::shapes::exponent "" --word
} -returnCodes error -result {hullpath: --word '' is not a power of two}

test shapes-exponent-octal {a leading zero is refused, never read as octal} -body {
    ::hullpath::shapes::exponent 040 --word
} -returnCodes error -result {hullpath: --word 040 is not a power of two}

# ---------------------------------------------------------------- known sizes

test shapes-16384 {16384 bits of 32-bit words} -body {
    shapes_pairs 16384 32
} -result {(6,3) (7,2) (8,1) (9,0)}

test shapes-2048 {2048 bits of 32-bit words} -body {
    shapes_pairs 2048 32
} -result {(3,3) (4,2) (5,1) (6,0)}

test shapes-dict {a shape gives rows and cells per word line} -body {
    ::hullpath::shapes::list 16384 32
} -result {{r 6 c 3 rows 64 cells_per_line 256} {r 7 c 2 rows 128 cells_per_line 128} {r 8 c 1 rows 256 cells_per_line 64} {r 9 c 0 rows 512 cells_per_line 32}}

test shapes-byte-words {8-bit words put fewer cells on a line} -body {
    lmap shape [::hullpath::shapes::list 8192 8] {
        list [dict get $shape rows] [dict get $shape cells_per_line]
    }
} -result {{128 64} {256 32} {512 16}}

# ---------------------------------------------------------------- limits

test shapes-below-rows {N - w = 2 would need r = 2 and fails} -body {
    ::hullpath::shapes::list 128 32
} -returnCodes error -result {hullpath: 128 bits of 32-bit words give no legal shape; with 32-bit words the size must lie from 256 to 131072 bits (3 <= r <= 9, 0 <= c <= 3)}

test shapes-least {N - w = 3 gives (3,0) alone} -body {
    shapes_pairs 256 32
} -result {(3,0)}

test shapes-ten {N - w = 10 stops at r = 9} -body {
    shapes_pairs 32768 32
} -result {(7,3) (8,2) (9,1)}

test shapes-greatest {N - w = 12 gives (9,3) alone} -body {
    shapes_pairs 131072 32
} -result {(9,3)}

test shapes-above-columns {N - w = 13 would need c = 4 and fails} -body {
    ::hullpath::shapes::list 262144 32
} -returnCodes error -match glob -result {hullpath: 262144 bits of 32-bit words give no legal shape; *from 256 to 131072 bits*}

test shapes-range-by-word {the legal range follows the word width} -body {
    ::hullpath::shapes::list 32 8
} -returnCodes error -match glob -result {*with 8-bit words the size must lie from 64 to 32768 bits*}

# ---------------------------------------------------------------- bad words

test shapes-word-odd {a word that is no power of two fails} -body {
    ::hullpath::shapes::list 16384 24
} -returnCodes error -result {hullpath: --word 24 is not a power of two}

test shapes-word-wide {a word wider than the memory fails} -body {
    ::hullpath::shapes::list 16384 32768
} -returnCodes error -result {hullpath: --word 32768 is wider than --bits 16384}

test shapes-word-whole {a word as wide as the memory has no shape} -body {
    ::hullpath::shapes::list 32 32
} -returnCodes error -match glob -result {hullpath: 32 bits of 32-bit words give no legal shape*}

test shapes-word-zero {a zero word fails} -body {
    ::hullpath::shapes::list 16384 0
} -returnCodes error -result {hullpath: --word 0 is not a power of two}

test shapes-bits-garbled {a size in hex fails naming --bits} -body {
    ::hullpath::shapes::list 0x4000 32
} -returnCodes error -result {hullpath: --bits 0x4000 is not a power of two}

# ---------------------------------------------------------------- check

test shapes-check-legal {a legal shape gives its dict} -body {
    ::hullpath::shapes::check 16384 32 7 2
} -result {r 7 c 2 rows 128 cells_per_line 128}

test shapes-check-ends {both ends of a size are legal} -body {
    list [dict get [::hullpath::shapes::check 2048 32 3 3] rows] \
        [dict get [::hullpath::shapes::check 2048 32 6 0] cells_per_line]
} -result {8 32}

test shapes-check-rows {r = 10 fails naming the legal shapes} -body {
    ::hullpath::shapes::check 16384 32 10 -1
} -returnCodes error -result {hullpath: shape r=10 c=-1 is not legal for 16384 bits of 32-bit words (legal: (6,3), (7,2), (8,1), (9,0))}

test shapes-check-sum {r and c that do not add up to N - w fail} -body {
    list [catch {::hullpath::shapes::check 16384 32 6 2}] \
        [catch {::hullpath::shapes::check 16384 32 8 2}]
} -result {1 1}

test shapes-check-columns {c = 4 fails even where r + c fits} -body {
    ::hullpath::shapes::check 262144 32 9 4
} -returnCodes error -match glob -result {*262144 bits of 32-bit words give no legal shape*}

test shapes-check-spelling {r written 07 or empty fails} -body {
    list [catch {::hullpath::shapes::check 16384 32 07 2} message] $message \
        [catch {::hullpath::shapes::check 16384 32 "" 2}]
} -result {1 {hullpath: shape r=07 c=2 is not legal for 16384 bits of 32-bit words (legal: (6,3), (7,2), (8,1), (9,0))} 1}
