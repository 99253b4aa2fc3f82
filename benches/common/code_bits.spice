* CODE BITS
* Each bit follows the code held on node CODE_VALUE (in volts, one volt a code), at DVDD level.
bd0 D0 0 v = {dvdd} * (floor((floor(v(CODE_VALUE) + 0.25)) / 1) - 2 * floor((floor(v(CODE_VALUE) + 0.25)) / 2))
bd1 D1 0 v = {dvdd} * (floor((floor(v(CODE_VALUE) + 0.25)) / 2) - 2 * floor((floor(v(CODE_VALUE) + 0.25)) / 4))
bd2 D2 0 v = {dvdd} * (floor((floor(v(CODE_VALUE) + 0.25)) / 4) - 2 * floor((floor(v(CODE_VALUE) + 0.25)) / 8))
bd3 D3 0 v = {dvdd} * (floor((floor(v(CODE_VALUE) + 0.25)) / 8) - 2 * floor((floor(v(CODE_VALUE) + 0.25)) / 16))
bd4 D4 0 v = {dvdd} * (floor((floor(v(CODE_VALUE) + 0.25)) / 16) - 2 * floor((floor(v(CODE_VALUE) + 0.25)) / 32))
bd5 D5 0 v = {dvdd} * (floor((floor(v(CODE_VALUE) + 0.25)) / 32) - 2 * floor((floor(v(CODE_VALUE) + 0.25)) / 64))
bd6 D6 0 v = {dvdd} * (floor((floor(v(CODE_VALUE) + 0.25)) / 64) - 2 * floor((floor(v(CODE_VALUE) + 0.25)) / 128))
bd7 D7 0 v = {dvdd} * (floor((floor(v(CODE_VALUE) + 0.25)) / 128) - 2 * floor((floor(v(CODE_VALUE) + 0.25)) / 256))
bd8 D8 0 v = {dvdd} * (floor((floor(v(CODE_VALUE) + 0.25)) / 256) - 2 * floor((floor(v(CODE_VALUE) + 0.25)) / 512))
bd9 D9 0 v = {dvdd} * (floor((floor(v(CODE_VALUE) + 0.25)) / 512) - 2 * floor((floor(v(CODE_VALUE) + 0.25)) / 1024))
