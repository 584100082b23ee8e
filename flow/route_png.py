import argparse
import os
import sys

from PIL import Image

LIMIT = 100_000


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("picture")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=440)
    args = parser.parse_args()

    if not os.path.isfile(args.picture):
        sys.exit(f"route_png: no {args.picture}; run make flow first")

    # The flow's picture is 1100 pixels a side with every wire drawn. A small palette keeps
    # the PNG under the limit without losing the layers' colours.
    picture = Image.open(args.picture).convert("RGB")
    height = round(args.width * picture.height / picture.width)
    small = picture.resize((args.width, height), Image.LANCZOS)
    small.quantize(colors=32).save(args.png, optimize=True)

    size = os.path.getsize(args.png)
    if size > LIMIT:
        sys.exit(f"route_png: {args.png} is {size} bytes, over {LIMIT}")
    print(f"{args.png}: {args.width} x {height}, {size} bytes, from {args.picture}")


if __name__ == "__main__":
    main()
